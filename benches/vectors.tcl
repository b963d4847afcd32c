# order of the enable edges of one vector list on the control RTL and on the control and decoder netlists
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts wave.tcl]
source [file join $root scripts icarus.tcl]
source [file join $root scripts vectors.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set list_path [file join $root tests cases vectors.txt]
set periphery [file join $root benches periphery.sp]

set names {WE WWLEN RWLEN PCHB SAE RWLR}
for {set row 0} {$row < 16} {incr row} {
    lappend names WWL$row RWL$row
}

proc fail {message} {
    puts stderr $message
    exit 1
}

if {[catch {
    set events [vectors::read_list $list_path]
    set stop [vectors::stop_time $events]
    set operations [vectors::operations $events]
} message]} {
    fail $message
}

# RTL inside the model at tt, whose delays close the self-timed returns
set event_file [file join $dir events.txt]
set channel [open $event_file w]
foreach event $events {
    puts $channel [format "%.3f %s %d" {*}$event]
}
close $channel

if {[catch {
    set image [file join $dir vectors.vvp]
    icarus::compile $image [list [file join $root rtl flusram_ctrl.sv] [file join $root model flusram.sv] \
        [file join $root benches logic_vectors.sv]]
    set text [icarus::run $image +events=$event_file +stop=$stop]
    set rtl_failures [icarus::result $text failures]
} message]} {
    fail $message
}
set channel [open [file join $dir rtl.log] w]
puts -nonewline $channel $text
close $channel

set rtl_clock {}
set rtl_edges {}
foreach line [split $text \n] {
    if {[regexp {^clock ([-0-9.]+)$} $line -> at]} {
        lappend rtl_clock $at
    } elseif {[regexp {^edge ([-0-9.]+) (\S+) ([01])$} $line -> at name level]} {
        lappend rtl_edges [list $at $name $level]
    } elseif {[string match "logic_vectors:*" $line]} {
        puts $line
    }
}

# transistors: the periphery bench's supply, blocks and loads, with the pins from the list
set source_text [spice::read_text $periphery]
set lines [split $source_text \n]
set pins_at [lsearch -regexp $lines {^\* pins}]
set blocks_at [lsearch -regexp $lines {^\* blocks}]
set save_at [lsearch -regexp $lines {^\.save}]
if {$pins_at < 1 || $blocks_at < $pins_at || $save_at < $blocks_at} {
    fail "no '* pins', '* blocks' and .save lines in that order in $periphery"
}

set deck [list "vectors: control and row decoder with the replica and column loads, pins from a vector list" \
    [string trim $header] ".include $netlist" {*}[lrange $lines 1 [expr {$pins_at - 1}]]]
lappend deck "* pins from the vector list through 2 kohm with 2 ns edges"
dict for {node changes} [vectors::schedule $events] {
    lappend deck "v${node} ${node}_src 0 [vectors::pwl $changes 2]" "r${node} ${node}_src $node 2k"
}
lappend deck "" {*}[lrange $lines $blocks_at [expr {$save_at - 1}]]

set columns [list clk {*}[lmap name $names {string tolower $name}]]
set nodes [lmap column $columns {string cat v( $column )}]
set waves [file join $dir waves.txt]
lappend deck ".save [join $nodes]" "" ".control" \
    "* a 10 ns largest step puts the edges within 0.1 ns of a 1 ns step at tt (periphery bench)" \
    "tran 10n [format %gn $stop]" "wrdata $waves [join $nodes]" ".endc" "" ".end"
set deck_path [file join $dir vectors.sp]
set channel [open $deck_path w]
puts $channel [join $deck \n]
close $channel

if {[catch {
    spice::run $deck_path
    set data [wave::read $waves $columns]
} message]} {
    fail $message
}

# edges at half the supply
set half [expr {$vdd / 2.0}]
set times [lmap value [dict get $data time] {expr {$value * 1e9}}]
set spice_clock {}
foreach crossing [vectors::crossings $times [dict get $data clk] $half] {
    if {[lindex $crossing 1]} {
        lappend spice_clock [lindex $crossing 0]
    }
}
set spice_edges {}
foreach name $names column [lrange $columns 1 end] {
    foreach crossing [vectors::crossings $times [dict get $data $column] $half] {
        lappend spice_edges [list [lindex $crossing 0] $name [lindex $crossing 1]]
    }
}

# every line must be low at the first rising edge
if {[llength $spice_clock]} {
    set first [expr {[lindex $spice_clock 0] * 1e-9}]
    foreach name $names column [lrange $columns 1 end] {
        if {[wave::at $data $column $first] > $half} {
            fail "$name is high on transistors at the first rising edge"
        }
    }
}

# comparison
set cycles [llength $operations]
foreach {label clock} [list RTL $rtl_clock transistor $spice_clock] {
    if {[llength $clock] != $cycles} {
        fail "the $label run has [llength $clock] rising edges against the list's $cycles"
    }
}
set rtl_cycles [vectors::by_cycle $rtl_clock $rtl_edges]
set spice_cycles [vectors::by_cycle $spice_clock $spice_edges]

set compared 0
set disagreements 0
set ties 0
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set steps [vectors::steps [lindex $rtl_cycles $cycle]]
    set order [lmap edge [lsort -real -index 0 [lindex $spice_cycles $cycle]] {
        string cat [lindex $edge 1] [expr {[lindex $edge 2] ? "+" : "-"}]
    }]
    set problems [vectors::compare $steps $order]
    incr compared [llength $order]
    foreach step $steps {
        if {[llength $step] > 1} {
            incr ties
        }
    }
    set written [lmap step $steps {expr {[llength $step] > 1 ? "([join $step { }])" : $step}}]
    set start [lindex $spice_clock $cycle]
    set timed [lmap edge [lsort -real -index 0 [lindex $spice_cycles $cycle]] token $order {
        format "%s %.1f" $token [expr {[lindex $edge 0] - $start}]
    }]
    puts [format "cycle %d, %s" [expr {$cycle + 1}] [lindex $operations $cycle]]
    puts "  RTL:         [expr {[llength $written] ? [join $written { }] : {no edge}}]"
    puts "  transistors: [expr {[llength $timed] ? [join $timed {, }] : {no edge}}] (ns after CLK)"
    if {[llength $problems]} {
        incr disagreements
        puts "  disagree: [join $problems {; }]"
    }
}

puts "cycles = $cycles"
puts "edges = $compared"
puts "ties = $ties"
puts "rtl_failures = $rtl_failures"
puts "disagreements = $disagreements"
if {$disagreements || $rtl_failures} {
    exit 1
}

# checkerboard march of the whole macro at the code that the trim search chose
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]

set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)

# trim search on the column deck, at 27 C and 0.5 V
if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    puts stderr $search
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code"

# checkerboard, read, inverse, read
set operations {}
foreach inverse {0 1} {
    for {set row 0} {$row < 16} {incr row} {
        lappend operations [list write $row [macro::checkerboard $row $inverse]]
    }
    for {set row 0} {$row < 16} {incr row} {
        lappend operations [list read $row]
    }
}
set march_cycles [llength $operations]

# a write, a deselected cycle to another row, and reads of both rows
lappend operations {write 5 0x1234} {deselect 9 0xedcb} {read 5} {read 9}
set operations [lmap op $operations {
    lassign $op kind addr word
    expr {$word eq "" ? [list $kind $addr] : [list $kind $addr [expr {$word}]]}
}]

# probes: write timing on two columns of rows 0 and 15
macro::netlist $netlist
set probes {v(clk) v(xdut.sae) v(xdut.we) v(xdut.wwl0) v(xdut.wwl15)}
set cells {}
foreach column {0 1} {
    foreach row {0 15} {
        lappend cells $column $row
        lappend probes "v([macro::cell_node $column $row q])"
    }
}
set stop [expr {[macro::edge_time [llength $operations]] + 20e-9}]
set control [list ".control" "save [join $probes] [join [macro::outputs]]" \
    "tran [format %.4g $macro::step] [format %.4e $stop]" \
    "wrdata march.dat [join $probes]" \
    {*}[macro::sample_measures $operations] ".endc"]
set text [macro::deck $header $netlist $operations $code $corner $vdd $control]
set deck [file join $dir march.sp]
set channel [open $deck w]
puts $channel $text
close $channel

set started [clock milliseconds]
if {[catch {spice::run $deck} log]} {
    puts stderr $log
    exit 1
}
puts "macro simulation: [expr {([clock milliseconds] - $started) / 1000.0}] s"

# read data
set names {}
foreach {k time} [macro::read_samples $operations] {
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend names q${k}_$bit
    }
}
set values [spice::values $log $names]
set march_ops [lrange $operations 0 [expr {$march_cycles - 1}]]
lassign [macro::check $march_ops $values $vdd] bits_ok misses
lassign [macro::check $operations $values $vdd] all_ok all_misses
set deselect_ok [expr {$all_ok - $bits_ok}]
foreach miss [lrange $misses 0 9] {
    puts "miss: $miss"
}

# words read back
set expected [macro::expected $operations]
dict for {k word} $expected {
    set read 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {[dict get $values q${k}_$bit] > $vdd / 2} {
            set read [expr {$read | (1 << $bit)}]
        }
    }
    puts [format "cycle %2d read row %2d: 0x%04x, written 0x%04x" $k [lindex $operations $k 1] $read $word]
}

puts "bits_ok = $bits_ok"
puts "deselect_bits_ok = $deselect_ok"
puts "trim_code = $code"

# sense-enable timing
set wave [wave::read [file join $dir march.dat] [lmap probe $probes {string range $probe 2 end-1}]]
dict set wave sae [dict get $wave xdut.sae]
lassign [macro::sae_times $operations $wave $vdd] sae_times late_reads
puts "late_reads = $late_reads"
if {[llength $sae_times]} {
    puts "sae_ns = [format %.2f [expr {[tcl::mathfunc::max {*}$sae_times] * 1e9}]]"
} else {
    puts "no read raised SAE, so the march gives no sae_ns"
}

# write timing: WE to WWL, WWL to the cell's flip
set leads {}
set flips {}
set unfinished 0
set k 0
set half [expr {$vdd / 2}]
foreach op $operations {
    lassign $op kind addr
    if {$kind eq "write" && $addr in {0 15}} {
        set rise [macro::edge_time $k]
        set next [macro::edge_time [expr {$k + 1}]]
        if {[catch {
            set we [wave::cross $wave xdut.we $half rise $rise]
            set wwl [wave::cross $wave xdut.wwl$addr $half rise $rise]
            if {$wwl > $next} {
                error "WWL rose after the next rising edge"
            }
            lappend leads [expr {($wwl - $we) * 1e9}]
            if {$k >= 16} {
                foreach {column row} $cells {
                    if {$row == $addr} {
                        set node [macro::cell_node $column $row q]
                        set before [wave::at $wave $node $wwl]
                        set edge [expr {$before > $half ? "fall" : "rise"}]
                        set flip [wave::cross $wave $node $half $edge $wwl]
                        lappend flips [expr {($flip - $wwl) * 1e9}]
                    }
                }
            }
        } message]} {
            puts "write of row $addr in cycle $k: $message"
            incr unfinished
        }
    }
    incr k
}

puts "unfinished_writes = $unfinished"
if {[llength $leads]} {
    puts "we_lead_ns = [format %.2f [tcl::mathfunc::min {*}$leads]]"
}
if {[llength $flips]} {
    puts "write_ns = [format %.2f [tcl::mathfunc::max {*}$flips]]"
}

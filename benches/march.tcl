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

# checkerboard, read, inverse, read, in two halves that run side by side: the first from power-up, the
# second from the checkerboard as initial conditions with the supply already up
proc march_half {inverse} {
    set operations {}
    for {set row 0} {$row < 16} {incr row} {
        lappend operations [list write $row [macro::checkerboard $row $inverse]]
    }
    for {set row 0} {$row < 16} {incr row} {
        lappend operations [list read $row]
    }
    return $operations
}
set halves [list first [march_half 0] second [march_half 1]]
# march cycles in each half
set march_cycles 32

# a write, a deselected cycle to another row, and reads of both rows, after the second half
set extra_ops [lmap op {{write 5 0x1234} {deselect 9 0xedcb} {read 5} {read 9}} {
    lassign $op kind addr word
    expr {$word eq "" ? [list $kind $addr] : [list $kind $addr [expr {$word}]]}
}]
dict lappend halves second {*}$extra_ops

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

# the checkerboard that the first half writes, as the second half's start
set checkerboard {}
for {set row 0} {$row < 16} {incr row} {
    lappend checkerboard $row [macro::checkerboard $row 0]
}
set written [macro::initial $checkerboard $vdd]

set decks {}
dict for {half operations} $halves {
    set stop [expr {[macro::edge_time [llength $operations]] + 20e-9}]
    set control [list ".control" "save [join $probes] [join [macro::outputs]]" \
        "tran [format %.4g $macro::step] [format %.4e $stop]" \
        "wrdata march_$half.dat [join $probes]" \
        {*}[macro::sample_measures $operations] ".endc"]
    if {$half eq "first"} {
        set text [macro::deck $header $netlist $operations $code $corner $vdd $control]
    } else {
        set text [macro::deck $header $netlist $operations $code $corner $vdd \
            [list ".ic [join $written]" {*}$control] [list 0 $vdd $stop $vdd]]
    }
    set deck [file join $dir march_$half.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    lappend decks $deck
}

set started [clock milliseconds]
if {[catch {spice::run_together $decks} logs]} {
    puts stderr $logs
    exit 1
}
puts "macro simulation: [expr {([clock milliseconds] - $started) / 1000.0}] s"

set bits_ok 0
set deselect_ok 0
set sae_times {}
set late_reads 0
set leads {}
set flips {}
set unfinished 0
set half_vdd [expr {$vdd / 2}]
foreach {half operations} $halves log $logs {
    # read data
    set names {}
    foreach {k time} [macro::read_samples $operations] {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend names q${k}_$bit
        }
    }
    set values [spice::values $log $names]
    set march_ops [lrange $operations 0 [expr {$march_cycles - 1}]]
    lassign [macro::check $march_ops $values $vdd] half_ok misses
    lassign [macro::check $operations $values $vdd] all_ok all_misses
    incr bits_ok $half_ok
    incr deselect_ok [expr {$all_ok - $half_ok}]
    foreach miss [lrange $misses 0 9] {
        puts "miss in the $half half: $miss"
    }

    # words read back
    set expected [macro::expected $operations]
    dict for {k word} $expected {
        set read 0
        for {set bit 0} {$bit < 16} {incr bit} {
            if {[dict get $values q${k}_$bit] > $half_vdd} {
                set read [expr {$read | (1 << $bit)}]
            }
        }
        puts [format "%s half, cycle %2d read row %2d: 0x%04x, written 0x%04x" $half $k [lindex $operations $k 1] $read $word]
    }

    # sense-enable timing
    set wave [wave::read [file join $dir march_$half.dat] [lmap probe $probes {string range $probe 2 end-1}]]
    dict set wave sae [dict get $wave xdut.sae]
    lassign [macro::sae_times $operations $wave $vdd] times late
    lappend sae_times {*}$times
    incr late_reads $late

    # write timing: WE to WWL, and in the second half, where every write flips the cells, WWL to the flip
    set k 0
    foreach op $operations {
        lassign $op kind addr
        if {$kind eq "write" && $addr in {0 15}} {
            set rise [macro::edge_time $k]
            set next [macro::edge_time [expr {$k + 1}]]
            if {[catch {
                set we [wave::cross $wave xdut.we $half_vdd rise $rise]
                set wwl [wave::cross $wave xdut.wwl$addr $half_vdd rise $rise]
                if {$wwl > $next} {
                    error "WWL rose after the next rising edge"
                }
                lappend leads [expr {($wwl - $we) * 1e9}]
                if {$half eq "second" && $k < 16} {
                    foreach {column row} $cells {
                        if {$row == $addr} {
                            set node [macro::cell_node $column $row q]
                            set before [wave::at $wave $node $wwl]
                            set edge [expr {$before > $half_vdd ? "fall" : "rise"}]
                            set flip [wave::cross $wave $node $half_vdd $edge $wwl]
                            lappend flips [expr {($flip - $wwl) * 1e9}]
                        }
                    }
                }
            } message]} {
                puts "write of row $addr in cycle $k of the $half half: $message"
                incr unfinished
            }
        }
        incr k
    }
}

puts "bits_ok = $bits_ok"
puts "deselect_bits_ok = $deselect_ok"
puts "trim_code = $code"
puts "late_reads = $late_reads"
if {[llength $sae_times]} {
    puts "sae_ns = [format %.2f [expr {[tcl::mathfunc::max {*}$sae_times] * 1e9}]]"
} else {
    puts "no read raised SAE, so the march gives no sae_ns"
}
puts "unfinished_writes = $unfinished"
if {[llength $leads]} {
    puts "we_lead_ns = [format %.2f [tcl::mathfunc::min {*}$leads]]"
}
if {[llength $flips]} {
    puts "write_ns = [format %.2f [tcl::mathfunc::max {*}$flips]]"
}

# data retention: checkerboard written at 0.5 V, held with the clock stopped at the corner's supply, read at 0.5 V
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]

set corner $env(SIGNOFF_CORNER)
set hold_vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set run_vdd 0.5
set header [spice::header_at [spice::read_text $env(SIGNOFF_HEADER)] $env(SIGNOFF_TEMP) $run_vdd]

if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    puts stderr $search
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code"

set operations {}
for {set row 0} {$row < 16} {incr row} {
    lappend operations [list write $row [macro::checkerboard $row 0]]
}
for {set row 0} {$row < 16} {incr row} {
    lappend operations [list read $row]
}

# clock stopped for 8 us after the writes: 1 us down, 5 us held, 1 us up, 1 us settled
set macro::pause {16 8e-6}
set down [expr {[macro::edge_time 15] + $macro::period}]
set supply [list 0 0 200e-9 $run_vdd $down $run_vdd [expr {$down + 1e-6}] $hold_vdd \
    [expr {$down + 6e-6}] $hold_vdd [expr {$down + 7e-6}] $run_vdd]
set stop [expr {[macro::edge_time [llength $operations]] + 20e-9}]
set control [list ".control" "save [join [macro::outputs]]" "tran 5n [format %.4e $stop]" {*}[macro::sample_measures $operations] ".endc"]
set deck [file join $dir retention.sp]
set channel [open $deck w]
puts $channel [macro::deck $header $netlist $operations $code $corner $run_vdd $control $supply]
close $channel

if {[catch {spice::run $deck} log]} {
    puts stderr $log
    exit 1
}
set names {}
foreach {k time} [macro::read_samples $operations] {
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend names q${k}_$bit
    }
}
lassign [macro::check $operations [spice::values $log $names] $run_vdd] bits_ok misses
foreach miss [lrange $misses 0 9] {
    puts "miss: $miss"
}
puts "bits_ok = $bits_ok"

# average supply current, write and read alternating at 2 MHz, checkerboard and its inverse
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]

set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)

if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    puts stderr $search
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code"

# the array starts from the checkerboard; each row in turn is written with its inverse and read, so every
# written bit flips and every output changes on every read
macro::netlist $netlist
set checkerboard {}
set operations {}
for {set row 0} {$row < 16} {incr row} {
    lappend checkerboard $row [macro::checkerboard $row 0]
    lappend operations [list write $row [macro::checkerboard $row 1]] [list read $row]
}
set from [macro::edge_time 0]
set to [macro::edge_time [llength $operations]]
set stop [expr {$to + 20e-9}]
set control [list ".ic [join [macro::initial $checkerboard $vdd]]" ".control" "save i(vsupply)" \
    "tran [format %.4g $macro::step] [format %.4e $stop]" \
    "meas tran iavg avg i(vsupply) from=[format %.4e $from] to=[format %.4e $to]" \
    "let idd = -iavg" "echo \"idd = \$&idd\"" ".endc"]
set deck [file join $dir active.sp]
set channel [open $deck w]
puts $channel [macro::deck $header $netlist $operations $code $corner $vdd $control [list 0 $vdd $stop $vdd]]
close $channel

if {[catch {spice::run $deck} log]} {
    puts stderr $log
    exit 1
}
set idd [dict get [spice::values $log idd] idd]
puts "idd_ua = [format %.4f [expr {$idd * 1e6}]]"
puts "energy_fj = [format %.1f [expr {$idd * $vdd * $macro::period * 1e15}]]"
puts "trim_code = $code"

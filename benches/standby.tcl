# standby current: the array starts from a written checkerboard, two writes run, then the clock stops low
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

# rows 0 and 1 are written again through the macro, the rest hold their initial state
macro::netlist $netlist
set operations [list [list write 0 [macro::checkerboard 0 0]] [list write 1 [macro::checkerboard 1 0]]]
set states {}
for {set row 0} {$row < 16} {incr row} {
    set word [macro::checkerboard $row [expr {$row < 2}]]
    for {set column 0} {$column < 16} {incr column} {
        set bit [expr {($word >> $column) & 1}]
        lappend states "v([macro::cell_node $column $row q])=[expr {$bit * $vdd}]" \
            "v([macro::cell_node $column $row qb])=[expr {(1 - $bit) * $vdd}]"
    }
}

# current over 1 us, from 1.5 us after the last cycle
set from [expr {[macro::edge_time [llength $operations]] + 1.5e-6}]
set to [expr {$from + 1e-6}]
set measures [list "meas tran iavg avg i(vsupply) from=[format %.4e $from] to=[format %.4e $to]" \
    "let idd = -iavg" "echo \"idd = \$&idd\""]
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        lappend measures "meas tran q_${row}_$column find v([macro::cell_node $column $row q]) at=[format %.4e $to]" \
            "echo \"q_${row}_$column = \$&q_${row}_$column\""
    }
}
set probes [list i(vsupply)]
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        lappend probes v([macro::cell_node $column $row q])
    }
}
set control [list ".control" "save [join $probes]" "tran [format %.4g $macro::step] [format %.4e [expr {$to + 10e-9}]]" {*}$measures ".endc"]
set deck [file join $dir standby.sp]
set channel [open $deck w]
puts $channel [macro::deck $header $netlist $operations $code $corner $vdd [list ".ic [join $states]" {*}$control] [list 0 $vdd]]
close $channel

if {[catch {spice::run $deck} log]} {
    puts stderr $log
    exit 1
}
set names idd
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        lappend names q_${row}_$column
    }
}
set values [spice::values $log $names]

# the whole checkerboard must still stand, or the current is no standby figure
set held 0
for {set row 0} {$row < 16} {incr row} {
    set word [macro::checkerboard $row 0]
    for {set column 0} {$column < 16} {incr column} {
        set bit [expr {($word >> $column) & 1}]
        if {([dict get $values q_${row}_$column] > $vdd / 2) == $bit} {
            incr held
        }
    }
}
puts "held_bits = $held"
if {$held != 256} {
    puts stderr "the written pattern did not hold ($held of 256 bits), so no standby current is given"
    exit 1
}
puts "idd_ua = [format %.4f [expr {[dict get $values idd] * 1e6}]]"
puts "trim_code = $code"

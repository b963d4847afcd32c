# data retention: the array starts from a written checkerboard, the supply falls to the corner's supply and
# returns, every cell is compared with its value, and two rows are read at 0.5 V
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

# supply: 0.3 us settled, 0.2 us down, 2 us held, 0.2 us up; reset held until one period after the return
set down 0.3e-6
set held 2e-6
set ramp 0.2e-6
set up [expr {$down + $ramp + $held}]
set back [expr {$up + $ramp}]
set supply [list 0 $run_vdd $down $run_vdd [expr {$down + $ramp}] $hold_vdd $up $hold_vdd $back $run_vdd]
set macro::reset_release [expr {$back + $macro::period}]
set macro::power_up [expr {$macro::reset_release + $macro::period}]
set compare_at [expr {$macro::reset_release - 10e-9}]

# written state as initial conditions
macro::netlist $netlist
set written {}
set states {}
for {set row 0} {$row < 16} {incr row} {
    set word [macro::checkerboard $row 0]
    dict set written $row $word
    for {set column 0} {$column < 16} {incr column} {
        set bit [expr {($word >> $column) & 1}]
        lappend states "v([macro::cell_node $column $row q])=[expr {$bit * $run_vdd}]" \
            "v([macro::cell_node $column $row qb])=[expr {(1 - $bit) * $run_vdd}]"
    }
}

set operations {{read 0} {read 1}}
set measures {}
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        foreach node {q qb} {
            lappend measures "meas tran ${node}_${row}_$column find v([macro::cell_node $column $row $node]) at=[format %.4e $compare_at]" \
                "echo \"${node}_${row}_$column = \$&${node}_${row}_$column\""
        }
    }
}
lappend measures {*}[macro::sample_measures $operations]

set stop [expr {[macro::edge_time [llength $operations]] + 20e-9}]
set probes [macro::outputs]
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        lappend probes v([macro::cell_node $column $row q]) v([macro::cell_node $column $row qb])
    }
}
set control [list ".control" "save [join $probes]" "tran [format %.4g $macro::step] [format %.4e $stop]" {*}$measures ".endc"]
set extra [list ".ic [join $states]" {*}$control]
set deck [file join $dir retention.sp]
set channel [open $deck w]
puts $channel [macro::deck $header $netlist $operations $code $corner $run_vdd $extra $supply]
close $channel

if {[catch {spice::run $deck} log]} {
    puts stderr $log
    exit 1
}

# every cell against its written value, after the supply has returned
set names {}
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        lappend names q_${row}_$column qb_${row}_$column
    }
}
foreach {k time} [macro::read_samples $operations] {
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend names q${k}_$bit
    }
}
set values [spice::values $log $names]
set half [expr {$run_vdd / 2}]
set held_ok 0
set held {}
set upsets {}
dict for {row word} $written {
    for {set column 0} {$column < 16} {incr column} {
        set bit [expr {($word >> $column) & 1}]
        set q [expr {[dict get $values q_${row}_$column] > $half}]
        set qb [expr {[dict get $values qb_${row}_$column] > $half}]
        if {$q == $bit && $qb != $bit} {
            dict set held $row $column 1
            incr held_ok
        } else {
            lappend upsets "row $row column $column"
        }
    }
}

# a cell of a row read back counts only when its read is right too
set bits_ok $held_ok
set read_errors 0
foreach {k time} [macro::read_samples $operations] {
    set row [lindex $operations $k 1]
    set word [dict get $written $row]
    for {set bit 0} {$bit < 16} {incr bit} {
        set read [expr {[dict get $values q${k}_$bit] > $half}]
        if {$read != (($word >> $bit) & 1)} {
            incr read_errors
            if {[dict exists $held $row $bit]} {
                incr bits_ok -1
            }
        }
    }
}

foreach upset [lrange $upsets 0 9] {
    puts "upset: $upset"
}
puts "held_bits = $held_ok"
puts "read_errors = $read_errors"
puts "bits_ok = $bits_ok"
puts "trim_code = $code"

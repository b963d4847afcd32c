package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts macro.tcl]

# outputs q0 to q15 every 5 ns: each bit is a list of {ns level} changes, flat at 0 where not given
proc outputs_wave {vdd corners} {
    set scale {}
    for {set ns 0} {$ns <= 2500} {incr ns 5} {
        lappend scale [expr {$ns * 1e-9}]
    }
    set wave [dict create time $scale]
    for {set bit 0} {$bit < 16} {incr bit} {
        set points [expr {[dict exists $corners $bit] ? [dict get $corners $bit] : {{0 0}}}]
        set values {}
        foreach t $scale {
            # a 10 ns ramp centred on each change
            set level 0
            foreach {point} $points {
                lassign $point at value
                set share [expr {min(1.0, max(0.0, ($t * 1e9 - $at + 5) / 10.0))}]
                set level [expr {$level + ($value - $level) * $share}]
            }
            lappend values [expr {$level * $vdd}]
        }
        dict set wave q$bit $values
    }
    return $wave
}

proc samples_of {words vdd} {
    set values [dict create]
    dict for {k word} $words {
        for {set bit 0} {$bit < 16} {incr bit} {
            dict set values q${k}_$bit [expr {(($word >> $bit) & 1) ? 0.9 * $vdd : 0.1 * $vdd}]
        }
    }
    return $values
}

# expected words from a starting array

test expected-1 {a read before any write takes the row that the array starts with} -body {
    macro::expected {{read 3} {write 3 0x00ff} {read 3}} {3 0xaa55}
} -result {0 0xaa55 2 0x00ff}

test expected-2 {a row neither written nor given fails} -body {
    macro::expected {{read 4}} {3 0xaa55}
} -returnCodes error -match glob -result {*read of row 4 before any write*}

# words from the sampled outputs

test words-1 {levels above and below half supply, both orders of bits} -body {
    set operations {{write 1 0x8001} {read 1} {read 1}}
    set words [macro::words $operations [samples_of {1 0x8001 2 0x7ffe} 0.45] 0.45]
    list [dict get $words 1] [dict get $words 2]
} -result {32769 32766}

test words-2 {a missing sample fails} -body {
    set values [samples_of {1 0x8001} 0.45]
    dict unset values q1_7
    macro::words {{write 1 0x8001} {read 1}} $values 0.45
} -returnCodes error -match glob -result {*no sample of Q7 in cycle 1*}

# clock to output of every bit that a read moves

test output-1 {bits that move are timed from their own rising edge, bits that hold are not} -body {
    # edges at 1000 and 1500 ns; Q0 and Q1 rise in the first read, Q1 falls in the second
    set wave [outputs_wave 0.5 {0 {{1030 1}} 1 {{1050 1} {1600 0}}}]
    set times [macro::output_times {{read 0} {read 1}} $wave 0.5 {0 0x0003 1 0x0001}]
    lmap {k bit time} $times {list $k $bit [expr {round($time * 1e9)}]}
} -result {{0 0 30} {0 1 50} {1 1 100}}

test output-2 {a bit that moves the wrong way or not at all has no time} -body {
    set wave [outputs_wave 0.5 {0 {{1030 1}} 1 {{1050 1} {1200 0} {1300 1}}}]
    set times [macro::output_times {{read 0} {read 1}} $wave 0.5 {0 0x0003 1 0x0001}]
    lmap {k bit time} $times {expr {$time eq "" ? "$k.$bit none" : "$k.$bit [expr {round($time * 1e9)}]"}}
} -result {{0.0 30} {0.1 50} {1.1 none}}

test output-3 {a read that needs no change times nothing} -body {
    set wave [outputs_wave 0.5 {0 {{1030 1}}}]
    set times [macro::output_times {{read 0} {read 1}} $wave 0.5 {0 0x0001 1 0x0001}]
    lmap {k bit time} $times {list $k $bit [expr {round($time * 1e9)}]}
} -result {{0 0 30}}

cleanupTests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts vectors.tcl]
set cases [file join $here cases]

set start "0 TRIM=5 CLK=0 RSTN=0 CEN=1 WEN=1 A=0 D=0000"

proc list_file {name lines} {
    return [makeFile [join $lines \n] $name]
}

# vector list

test read-1 {reads the list of make vectors} -body {
    set events [vectors::read_list [file join $cases vectors.txt]]
    list [llength [vectors::rising_edges $events]] [vectors::stop_time $events] \
        [lindex [vectors::operations $events] 0] [lindex [vectors::operations $events] 12]
} -result {17 9500.0 {write 15 5555} reset}

test read-2 {a missing list fails} -body {
    vectors::read_list [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no vector list*}

test read-3 {a garbled field fails} -body {
    vectors::read_list [list_file garbled.txt [list $start "100 A:3"]]
} -returnCodes error -match glob -result {*line 2 * garbled field: A:3}

test read-4 {an unknown pin fails} -body {
    vectors::read_list [list_file unknown.txt [list $start "100 Q=1"]]
} -returnCodes error -match glob -result {*unknown pin Q}

test read-5 {a value out of its range fails} -body {
    vectors::read_list [list_file range.txt [list $start "100 A=1f"]]
} -returnCodes error -match glob -result {*gives A the value 1f, out of its range}

test read-6 {a time that goes back fails} -body {
    vectors::read_list [list_file back.txt [list $start "100 CLK=1" "50 CLK=0"]]
} -returnCodes error -match glob -result {*line 3 * goes back in time to 50 ns}

test read-7 {a change of TRIM fails} -body {
    vectors::read_list [list_file trim.txt [list $start "100 CLK=1" "200 TRIM=3"]]
} -returnCodes error -match glob -result {*changes TRIM*}

test read-8 {a pin not set at time 0 fails} -body {
    vectors::read_list [list_file unset.txt [list "0 TRIM=5 CLK=0 RSTN=0 CEN=1 WEN=1 A=0" "100 CLK=1"]]
} -returnCodes error -match glob -result {*does not set D at time 0}

test read-9 {an empty list fails} -body {
    vectors::read_list [file join $cases empty.txt]
} -returnCodes error -match glob -result {*holds no pin operation}

test read-10 {a list without a rising edge fails} -body {
    vectors::read_list [list_file still.txt [list $start "100 RSTN=1"]]
} -returnCodes error -match glob -result {*never raises CLK}

test read-11 {a decimal value of a one-bit pin with hex letters fails} -body {
    vectors::read_list [list_file letters.txt [list $start "100 CEN=b"]]
} -returnCodes error -match glob -result {*gives CEN the value b*}

# operations and sources

test operations-1 {each rising edge is named from the pins ahead of it} -body {
    set events [vectors::read_list [list_file kinds.txt [list $start "100 CLK=1" "200 CLK=0 RSTN=1" \
        "300 CLK=1" "400 CLK=0 CEN=0 WEN=0 A=c D=beef" "500 CLK=1" "600 CLK=0 WEN=1 A=3" "700 CLK=1"]]]
    vectors::operations $events
} -result {reset deselect {write 12 beef} {read 3}}

test stop-1 {the run ends one period after the last rising edge} -body {
    set events [vectors::read_list [list_file stop.txt [list $start "100 CLK=1" "150 CLK=0" "400 CLK=1"]]]
    vectors::stop_time $events
} -result 700.0

test stop-2 {a list that runs past that end fails} -body {
    vectors::stop_time [vectors::read_list [list_file past.txt [list $start "100 CLK=1" "150 CLK=0" \
        "400 CLK=1" "800 CLK=0"]]]
} -returnCodes error -match glob -result {*runs past one period*}

test schedule-1 {bits of a bus, and a pin set twice to the same level gives one change} -body {
    set events [vectors::read_list [list_file bus.txt [list $start "100 A=5" "200 A=4" "300 CLK=1"]]]
    set schedule [vectors::schedule $events]
    list [dict get $schedule a0] [dict get $schedule a2] [dict get $schedule trim1]
} -result {{{0.0 0} {100.0 1} {200.0 0}} {{0.0 0} {100.0 1}} {{0.0 0}}}

test pwl-1 {each change ramps over the edge from its own time} -body {
    vectors::pwl {{0.0 0} {100.0 1} {250.5 0}} 2
} -result {pwl(0 0 100n 0 102n {vdd} 250.5n {vdd} 252.5n 0)}

test pwl-2 {a level that never changes is a constant source} -body {
    join [list [vectors::pwl {{0.0 1}} 2] [vectors::pwl {{0.0 0}} 2]] ,
} -result "{vdd},0"

# crossings

test crossings-1 {a rise and a fall at known times} -body {
    vectors::crossings {0 1 2 3 4 5 6} {0 0.2 0.4 0.6 0.4 0.1 0} 0.25
} -result {{1.25 1} {4.5 0}}

test crossings-2 {a fall ahead of a rise keeps the order} -body {
    vectors::crossings {0 10 20 30} {0.5 0 0 0.5} 0.25
} -result {{5.0 0} {25.0 1}}

test crossings-3 {a signal that stays below the threshold has none} -body {
    vectors::crossings {0 1 2} {0 0.2 0.1} 0.25
} -result {}

test crossings-4 {unequal lengths fail} -body {
    vectors::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 times against 2 values}

test crossings-5 {a non-number fails} -body {
    vectors::crossings {0 1 2} {0 garbled 1} 0.5
} -returnCodes error -match glob -result {*is not a number}

test crossings-6 {a time that goes back fails} -body {
    vectors::crossings {0 2 1} {0 1 0} 0.5
} -returnCodes error -match glob -result {*go back in time*}

# cycles and orders

test by_cycle-1 {edges fall into the cycle of the rising edge before them} -body {
    vectors::by_cycle {10 20} {{25 B 1} {5 A 1} {12 C 0} {20 D 1}}
} -result {{{12 C 0}} {{20 D 1} {25 B 1}}}

test steps-1 {edges at the same time share a step} -body {
    vectors::steps {{3.0 D 1} {1.0 A 1} {2.0 B 1} {2.0 C 0}}
} -result {A+ {B+ C-} D+}

test compare-1 {the same order agrees} -body {
    vectors::compare {PCHB+ RWLEN+ RWL3+ SAE+} {PCHB+ RWLEN+ RWL3+ SAE+}
} -result {}

test compare-2 {edges of one step agree in either order} -body {
    list [vectors::compare {{PCHB+ RWLEN+} RWL3+} {PCHB+ RWLEN+ RWL3+}] \
        [vectors::compare {{PCHB+ RWLEN+} RWL3+} {RWLEN+ PCHB+ RWL3+}]
} -result {{} {}}

test compare-3 {edges of different steps swapped disagree, in both directions} -body {
    list [vectors::compare {WE+ WWLEN+ WWL5+} {WWLEN+ WE+ WWL5+}] \
        [vectors::compare {WWLEN+ WE+ WWL5+} {WE+ WWLEN+ WWL5+}]
} -result {{{WE+ comes after WWLEN+}} {{WWLEN+ comes after WE+}}}

test compare-4 {a missing edge disagrees} -body {
    vectors::compare {WE+ WWLEN+ WWL5+ WWLEN-} {WE+ WWLEN+ WWLEN-}
} -result {{WWL5+ is missing}}

test compare-5 {an extra edge disagrees} -body {
    vectors::compare {WE+ WE-} {WE+ WWL2+ WE-}
} -result {{WWL2+ is not in the other order}}

test compare-6 {a repeated edge is matched by its count} -body {
    list [vectors::compare {SAE+ SAE- SAE+} {SAE+ SAE- SAE+}] [vectors::compare {SAE+ SAE-} {SAE+ SAE- SAE+}]
} -result {{} {{SAE+ is not in the other order}}}

cleanupTests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# margin and worst

test margin-1 {stored 1 reads below the trip point} -body {
    near [trim::margin 1 0.21 0.30] 0.09 1e-12
} -result 1

test margin-2 {stored 0 holds above the trip point} -body {
    near [trim::margin 0 0.44 0.30] 0.14 1e-12
} -result 1

test margin-3 {a failing read is negative} -body {
    near [trim::margin 1 0.35 0.30] -0.05 1e-12
} -result 1

test margin-4 {a value other than 0 or 1 fails} -body {
    trim::margin 2 0.2 0.3
} -returnCodes error -match glob -result {*0 or 1*}

test margin-5 {a non-numeric voltage fails} -body {
    trim::margin 1 {} 0.3
} -returnCodes error -match glob -result {*not a number*}

test worst-1 {smaller second} -body {
    trim::worst {0.081 0.064}
} -result 0.064

test worst-2 {smaller first} -body {
    trim::worst {0.064 0.081}
} -result 0.064

test worst-3 {negative beats positive} -body {
    trim::worst {0.02 -0.03}
} -result -0.03

test worst-4 {no margins fails} -body {
    trim::worst {}
} -returnCodes error -match glob -result {*no margins*}

# one read from a known record

set record [wave::read [file join $cases read_ramp.txt] {rbl0 rbl1 sae}]
set read [trim::read_at $record 0.5 0.30 0.35 0.0]

test read-1 {sense-enable at its rising edge through half supply} -body {
    near [dict get $read sae] 43.5e-9 1e-12
} -result 1

test read-2 {stored 1 against its own trip point} -body {
    near [dict get $read margin1] 0.0675 1e-4
} -result 1

test read-3 {stored 0 against its own trip point} -body {
    near [dict get $read margin0] 0.17825 1e-4
} -result 1

test read-4 {the smaller of the two} -body {
    near [dict get $read margin] 0.0675 1e-4
} -result 1

test read-5 {no sense-enable after the start fails} -body {
    trim::read_at $record 0.5 0.30 0.35 60e-9
} -returnCodes error -match glob -result {*does not rise*}

# trip point from a known sweep

test trip-1 {output falls through half supply} -body {
    set sweep [wave::read [file join $cases trip_sweep.txt] sense]
    near [trim::trip $sweep sense 0.5] 0.285 1e-9
} -result 1

# choice of code

test choose-1 {first passing code plus one of guard} -body {
    trim::choose {-40 12 48 71 92 110 126 139} 60
} -result 4

test choose-2 {a margin of exactly the limit passes} -body {
    trim::choose {20 60 48 71 92 110 126 139} 60
} -result 2

test choose-3 {no passing code rejects the die} -body {
    trim::choose {-80 -41 -12 8 27 41 52 59} 60
} -returnCodes error -match glob -result {rejected: no code*}

test choose-4 {only code 7 passing rejects the die} -body {
    trim::choose {-80 -41 -12 8 27 41 52 61} 60
} -returnCodes error -match glob -result {rejected: only code 7*}

test choose-5 {seven margins fail} -body {
    trim::choose {10 20 30 40 50 60 70} 60
} -returnCodes error -match glob -result {*7 margins*}

test choose-6 {a non-numeric margin fails} -body {
    trim::choose {10 20 30 x 50 60 70 80} 60
} -returnCodes error -match glob -result {*not a number*}

# analysis temperature shown in a log

proc log_text {name} {
    return [spice::read_text [file join $::cases $name]]
}

test temperature-1 {a run at the trim point passes} -body {
    trim::check_temperature [log_text clean.log] 27 1
} -result {}

test temperature-2 {a run at another temperature fails} -body {
    trim::check_temperature [log_text clean.log] 0 1
} -returnCodes error -match glob -result {*ran at 27.000000 C, not at 0 C*}

test temperature-3 {a missing analysis fails} -body {
    trim::check_temperature [log_text clean.log] 27 2
} -returnCodes error -match glob -result {*1 analysis temperatures, 2 expected*}

test temperature-4 {a log without analyses fails} -body {
    trim::check_temperature [log_text empty.log] 27 1
} -returnCodes error -match glob -result {*0 analysis temperatures, 1 expected*}

cleanupTests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts wave.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set record [wave::read [file join $cases read_ramp.txt] {rbl0 rbl1 sae}]

# reading

test read-1 {every column and the scale} -body {
    list [dict keys $record] [llength [dict get $record time]] [lindex [dict get $record rbl1] 10]
} -result {{time rbl0 rbl1 sae} 101 0.45}

test read-2 {a missing file fails} -body {
    wave::read [file join $cases no_such.txt] {rbl0 rbl1 sae}
} -returnCodes error -match glob -result {*no file*}

test read-3 {an empty file fails} -body {
    wave::read [file join $cases empty.txt] {rbl0 rbl1 sae}
} -returnCodes error -match glob -result {*is empty*}

test read-4 {a single row is short} -body {
    wave::read [file join $cases one_row.txt] {rbl0 rbl1 sae}
} -returnCodes error -match glob -result {*is short*}

test read-5 {a truncated row fails} -body {
    wave::read [file join $cases short_row.txt] {rbl0 rbl1 sae}
} -returnCodes error -match glob -result {*row 11 * 4 fields, 6 expected*}

test read-6 {a non-number fails} -body {
    wave::read [file join $cases garbled_field.txt] {rbl0 rbl1 sae}
} -returnCodes error -match glob -result {*row 21 * non-number (nan)*}

test read-7 {fewer names than columns fails} -body {
    wave::read [file join $cases read_ramp.txt] {rbl0 rbl1}
} -returnCodes error -match glob -result {*6 fields, 4 expected*}

# crossings

test cross-1 {rising edge between samples} -body {
    near [wave::cross $record sae 0.25 rise] 43.5e-9 1e-12
} -result 1

test cross-2 {falling edge is the later one} -body {
    near [wave::cross $record sae 0.25 fall] 83.5e-9 1e-12
} -result 1

test cross-3 {a start time skips the earlier edge} -body {
    wave::cross $record sae 0.25 rise 50e-9
} -returnCodes error -match glob -result {*does not rise*}

test cross-4 {a level never reached fails} -body {
    wave::cross $record rbl1 0.9 rise
} -returnCodes error -match glob -result {*does not rise*}

test cross-5 {an unknown edge fails} -body {
    wave::cross $record sae 0.25 up
} -returnCodes error -match glob -result {*rise or fall*}

test cross-6 {an unknown signal fails} -body {
    wave::cross $record rblr 0.25 fall
} -returnCodes error -match glob -result {*no signal rblr*}

# values

test at-1 {interpolated value} -body {
    near [wave::at $record rbl1 43.5e-9] 0.2825 1e-9
} -result 1

test at-2 {a time outside the record fails} -body {
    wave::at $record rbl1 2e-7
} -returnCodes error -match glob -result {*outside*}

cleanupTests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts icarus.tcl]
set cases [file join $here cases]

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc scratch_image {name} {
    return [file join [makeDirectory icarus] [file rootname $name].vvp]
}

# results

test result-1 {reads each count} -body {
    set text [case_text result_clean.txt]
    list [icarus::result $text failures] [icarus::result $text unknown_outputs]
} -result {3 0}

test result-2 {a missing result fails} -body {
    icarus::result [case_text result_missing.txt] failures
} -returnCodes error -match glob -result {*no result failures*}

test result-3 {a count with trailing letters fails} -body {
    icarus::result [case_text result_garbled.txt] failures
} -returnCodes error -match glob -result {*not a count*}

test result-4 {a negative count fails} -body {
    icarus::result [case_text result_garbled.txt] unknown_outputs
} -returnCodes error -match glob -result {*not a count*}

test result-5 {an empty count fails} -body {
    icarus::result [case_text result_garbled.txt] checks
} -returnCodes error -match glob -result {*not a count*}

test result-6 {a result given twice fails} -body {
    icarus::result [case_text result_twice.txt] failures
} -returnCodes error -match glob -result {*appears 2 times*}

test result-7 {an empty text fails} -body {
    icarus::result [case_text empty.txt] failures
} -returnCodes error -match glob -result {*no result failures*}

# values

test value-1 {reads a value of the model} -body {
    set text [case_text values.txt]
    list [icarus::value $text access_code0] [icarus::value $text access_code5]
} -result {23.862 35.626}

test value-2 {integers, signs, exponents and bare points} -body {
    set text [case_text values.txt]
    lmap name {plain signed exponent leading trailing positive} {icarus::value $text $name}
} -result {7.0 -0.0025 1500.0 0.25 12.0 4.0}

test value-3 {more than one space before the number} -body {
    icarus::value [case_text values.txt] spaced
} -result 6.5

test value-4 {a dot in the name is a dot} -body {
    set text [case_text values.txt]
    list [icarus::value $text with.dot] [icarus::value $text withxdot]
} -result {1.0 2.0}

test value-5 {a name that begins another is not taken for it} -body {
    icarus::value [case_text values.txt] prefix
} -returnCodes error -match glob -result {*no value prefix*}

test value-6 {brackets in the name are taken as they stand} -body {
    icarus::value [case_text values.txt] bit\[0\]
} -result 3.5

test value-7 {carriage returns are dropped} -body {
    icarus::value [case_text values_crlf.txt] carriage
} -result 4.25

test value-8 {a missing value fails} -body {
    icarus::value [case_text values.txt] access_code7
} -returnCodes error -match glob -result {*no value access_code7*}

test value-9 {a value given twice fails} -body {
    icarus::value [case_text values.txt] twice
} -returnCodes error -match glob -result {*appears 2 times*}

test value-10 {an indented line is not a value} -body {
    icarus::value [case_text values.txt] indented
} -returnCodes error -match glob -result {*no value indented*}

test value-11 {a number with its unit fails} -body {
    icarus::value [case_text values.txt] unit
} -returnCodes error -match glob -result {*unit is not a number: '12ns'}

test value-12 {a number followed by a word fails} -body {
    icarus::value [case_text values.txt] words
} -returnCodes error -match glob -result {*words is not a number: '1.5 ns'}

test value-13 {an empty value fails} -body {
    icarus::value [case_text values.txt] empty
} -returnCodes error -match glob -result {*empty is not a number: ''}

test value-14 {nan and hexadecimal fail} -body {
    set text [case_text values.txt]
    list [catch {icarus::value $text word}] [catch {icarus::value $text hexadecimal}]
} -result {1 1}

test value-15 {a result line is not a value} -body {
    icarus::value [case_text values.txt] failures
} -returnCodes error -match glob -result {*no value failures*}

test value-16 {an empty text fails} -body {
    icarus::value [case_text empty.txt] access_code0
} -returnCodes error -match glob -result {*no value access_code0*}

# simulation

test run-1 {a testbench with a known count} -constraints icarus -body {
    set image [scratch_image counts_bench]
    icarus::compile $image [list [file join $cases counts_bench.sv]]
    set text [icarus::run $image]
    list [icarus::result $text failures] [icarus::result $text unknown_outputs]
} -result {3 0}

test run-2 {a source that does not compile fails} -constraints icarus -body {
    icarus::compile [scratch_image broken_bench] [list [file join $cases broken_bench.sv]]
} -returnCodes error -match glob -result {icarus::compile:*}

test run-3 {a missing source fails} -body {
    icarus::compile [scratch_image missing_bench] [list [file join $cases missing_bench.sv]]
} -returnCodes error -match glob -result {*no source*}

test run-4 {a testbench that stops on \$fatal fails} -constraints icarus -body {
    set image [scratch_image fatal_bench]
    icarus::compile $image [list [file join $cases fatal_bench.sv]]
    icarus::run $image
} -returnCodes error -match glob -result {icarus::run:*}

test run-5 {a testbench that ends without \$finish fails} -constraints icarus -body {
    set image [scratch_image unfinished_bench]
    icarus::compile $image [list [file join $cases unfinished_bench.sv]]
    icarus::run $image
} -returnCodes error -match glob -result {*without $finish*}

test run-6 {a missing image fails} -body {
    icarus::run [scratch_image no_such_bench]
} -returnCodes error -match glob -result {*no image*}

cleanupTests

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

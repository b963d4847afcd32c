package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice.tcl]
set cases [file join $here cases]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc case_text {name} {
    return [spice::read_text [file join $::cases $name]]
}

# copy a deck out of the tree, so its log is written elsewhere
proc scratch_deck {name} {
    set folder [makeDirectory spice_[file rootname $name]]
    file copy -force [file join $::cases $name] $folder
    return [file join $folder $name]
}

# values

test values-1 {reads every asked value as a double} -body {
    spice::values [case_text clean.log] {vm0 vm1 sae_ns}
} -result {vm0 0.30012345678 vm1 0.2987654321 sae_ns 42.5}

test values-2 {a missing name fails} -body {
    spice::values [case_text clean.log] {vm0 margin_mv}
} -returnCodes error -match glob -result {*no value of margin_mv*}

test values-3 {a garbled number fails} -body {
    spice::values [case_text garbled_values.log] vm0
} -returnCodes error -match glob -result {*vm0 is not a number*}

test values-4 {nan is not a number} -body {
    spice::values [case_text garbled_values.log] vm1
} -returnCodes error -match glob -result {*vm1 is not a number*}

test values-5 {an empty value fails} -body {
    spice::values [case_text garbled_values.log] sae_ns
} -returnCodes error -match glob -result {*sae_ns*}

# logs

test log-1 {a clean log is returned} -body {
    string match "*vm0 = *" [spice::read_log [file join $cases clean.log]]
} -result 1

test log-2 {a missing log fails} -body {
    spice::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no simulator log*}

test log-3 {an empty log fails} -body {
    spice::read_log [file join $cases empty.log]
} -returnCodes error -match glob -result {*empty simulator log*}

test log-4 {an aborted transient fails although values follow} -body {
    spice::read_log [file join $cases aborted.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-5 {a singular matrix inside gmin stepping that completed passes} -body {
    spice::values [spice::read_log [file join $cases gmin_completed.log]] bits_ok
} -result {bits_ok 256.0}

test log-6 {a singular matrix in gmin stepping that never completed fails} -body {
    spice::read_log [file join $cases gmin_unfinished.log]
} -returnCodes error -match glob -result {*singular matrix*}

test log-7 {a singular matrix outside gmin stepping fails} -body {
    spice::read_log [file join $cases singular_transient.log]
} -returnCodes error -match glob -result {*singular matrix*}

test log-8 {a singular matrix before source stepping that completed passes} -body {
    spice::values [spice::read_log [file join $cases source_completed.log]] bits_ok
} -result {bits_ok 256.0}

# runs

test run-1 {a deck runs and its log holds the value} -constraints ngspice -body {
    spice::values [spice::run [scratch_deck divider.sp]] vmid
} -result {vmid 0.75}

test run-2 {the log is written beside the deck} -constraints ngspice -body {
    set deck [scratch_deck divider.sp]
    spice::run $deck
    file isfile [file rootname $deck].log
} -result 1

test run-3 {an ngspice error fails the run} -constraints ngspice -body {
    spice::run [scratch_deck broken.sp]
} -returnCodes error -match glob -result {*unknown subckt*}

test run-4 {a missing deck fails} -body {
    spice::run [file join $cases no_such.sp]
} -returnCodes error -match glob -result {*no deck*}

test run-5 {decks run side by side and their logs come back in order} -constraints ngspice -body {
    set first [scratch_deck divider.sp]
    set second [file join [file dirname $first] second.sp]
    file copy -force $first $second
    lmap log [spice::run_together [list $first $second]] {dict get [spice::values $log vmid] vmid}
} -result {0.75 0.75}

test run-6 {one failing deck fails the runs together} -constraints ngspice -body {
    spice::run_together [list [scratch_deck divider.sp] [scratch_deck broken.sp]]
} -returnCodes error -match glob -result {*unknown subckt*}

# header

set header [join {
    {* tt sample 1}
    {.lib /models/cornerMOSlv.lib mos_tt_mismatch}
    {.option seed=3 reltol=1e-4 method=gear}
    {.temp 0}
    {.param vdd=0.45}
    {.include "/cells/stdcell.spice"}
} \n]

test header-1 {temperature and supply lines are replaced} -body {
    spice::header_at $header 27 0.5
} -result [join {
    {* tt sample 1}
    {.lib /models/cornerMOSlv.lib mos_tt_mismatch}
    {.option seed=3 reltol=1e-4 method=gear}
    {.temp 27}
    {.param vdd=0.5}
    {.include "/cells/stdcell.spice"}
} \n]

test header-2 {a header without .temp fails} -body {
    spice::header_at [string map {".temp 0" ""} $header] 27 0.5
} -returnCodes error -match glob -result {*0 .temp lines*}

test header-3 {a header without the supply fails} -body {
    spice::header_at [string map {".param vdd=0.45" ".param vss=0"} $header] 27 0.5
} -returnCodes error -match glob -result {*0 .param vdd= lines*}

test header-4 {a non-numeric temperature fails} -body {
    spice::header_at $header hot 0.5
} -returnCodes error -match glob -result {*not a number*}

test conditions-1 {the header's own conditions} -body {
    spice::conditions $header
} -result {temp 0.0 vdd 0.45}

cleanupTests

# the macro model against the transistors on CLK to Q, by trim code
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]
source [file join $root scripts icarus.tcl]
source [file join $root scripts model.tcl]
namespace import model::*

set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set dir $env(SIGNOFF_DIR)
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)

proc fail {message} {
    puts stderr $message
    exit 1
}

# trim search at 27 C and 0.5 V

if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    fail "trim search: $search"
}
set code [dict get $search code]
puts "trim search: code $code, margins by code [trim::format_margins [dict get $search margins]] mV"
set compared [lsort -integer -unique [list 0 $code 7]]

# control and decoder, and the trim capacitors, at the corner

if {[catch {
    set capacitors [trim_capacitors $netlist]
    set deck [file join $dir periphery periphery.sp]
    file mkdir [file dirname $deck]
    trim::write_file $deck [periphery_deck $header $netlist $capacitors $code $vdd]
    set log [spice::run $deck]
    set wave [wave::read [file join $dir periphery periphery.dat] {clk wwlen wwl15 cell latch new old rwlen rwlr rwl0 sae pchb}]
    set edges [periphery_edges $wave $vdd]
    set measured [lmap bit {1 2 3 4 5 6 7} {dict get [spice::values $log mim$bit] mim$bit}]
} message]} {
    fail "control and decoder: $message"
}
puts [format "control and decoder (transistors, periphery bench): CLK to RWLR %s ns, enable to RWL %s ns up and %s ns\
    down, write timer %s ns, cell flip %s ns, next select %s ns, PCHB to SAE low %s ns" \
    [ns [dict get $edges clock_wordline]] [ns [dict get $edges row_rise]] [ns [dict get $edges row_fall]] \
    [ns [dict get $edges timer]] [ns [dict get $edges flip]] [ns [dict get $edges select]] [ns [dict get $edges release_sae]]]
puts "trim capacitors at the corner (AC): [join [lmap value $measured {format %.1f $value}] {, }] fF"

# replica and column at the corner, codes 0 and 7

# the wordline stays up for three times RWLR to SAE at the chosen code, since code 7 is at most 1.6
# squared times code 5, and the record runs on by as much again for Q, which at ss_cold follows SAE
# by more than 100 ns
set replica [dict get $edges replica]
set off [expr {$trim::wordline_at + min(400e-9, 3 * $replica + 20e-9)}]
if {[catch {
    set run [trim::simulate $header $netlist [file join $dir replica] {0 7} {} {} [list $off [expr {$off + $replica + 10e-9}]]]
    set points {}
    foreach each {0 7} {
        lappend points [list [load_of $measured $each] [dict get [trim::slot $run $each] sae_ns]]
    }
    lassign [fit $points] fitted slope

    # the column deck drives RWLR with a 2 ns edge and leaves out the SAE wiring of fourteen columns, which
    # puts RWLR to SAE 28 ns early at ss_cold, so it gives only the slope; the level is the periphery
    # bench's read at the chosen code, with the decoder's own RWLR edge and the whole SAE load
    set offset [expr {[dict get $edges replica] * 1e9 - $slope * [load_of $measured $code]}]
    lassign [dict get $run vm] vm0 vm1
    set v_trip [expr {($vm0 + $vm1) / 2.0}]

    # SAE to Q of the stored 1 at code 7, where the read has long settled
    set record [wave::read [file join $dir replica read7.dat] {rbl0 rbl1 sae rwl rblr qa qb}]
    set half [expr {$vdd / 2.0}]
    set sae [dict get [trim::slot $run 7] sae]
    set sae_q [expr {[wave::cross $record qb $half rise $sae] - $sae}]
} message]} {
    fail "replica and column: $message"
}
foreach each {0 7} point $points {
    lassign $point load time
    puts [format "replica (transistors, column deck): code %d, trim load %.1f fF, RWLR to SAE %.3f ns, fit %.3f ns" \
        $each $load $time [expr {$fitted + $slope * $load}]]
}
puts [format "replica (transistors, periphery bench): RWLR to SAE %s ns at code %d, %.3f ns above the column deck's fit" \
    [ns [dict get $edges replica]] $code [expr {$offset - $fitted}]]
puts [format "replica term: %.5f ns/fF and %.3f ns, sense trip point %.1f mV; SAE to Q %.3f ns (transistors, column deck)" \
    $slope $offset [expr {$v_trip * 1e3}] [expr {$sae_q * 1e9}]]

# model in Icarus with every parameter from the simulations above

set parameters [dict create vdd $vdd temperature $temp \
    clock_wordline [ns [dict get $edges clock_wordline]] row_rise [ns [dict get $edges row_rise]] \
    row_fall [ns [dict get $edges row_fall]] \
    i_replica [format %.6g [expr {($vdd - $v_trip) / $slope}]] v_trip [format %.6g $v_trip] c_rblr 0 mim_scale 1 \
    sae_path [format %.4f $offset] sae_q [ns $sae_q] release_sae [ns [dict get $edges release_sae]] \
    select [ns [dict get $edges select]] timer [ns [dict get $edges timer]] flip [ns [dict get $edges flip]]]
set bit 0
foreach value $measured {
    dict set parameters trim_cap[incr bit] [format %.2f $value]
}
set plusargs [list +flusram_corner=$corner]
dict for {name value} $parameters {
    lappend plusargs +flusram_$name=$value
}
if {[catch {
    set image [file join $dir model access.vvp]
    file mkdir [file dirname $image]
    icarus::compile $image [list [file join $root rtl flusram_ctrl.sv] [file join $root model flusram.sv] \
        [file join $root model access_bench.sv]]
    set text [icarus::run $image {*}$plusargs]
    trim::write_file [file join $dir model access.log] $text
    set model [dict create]
    for {set each 0} {$each < $trim::codes} {incr each} {
        dict set model $each [expr {[icarus::value $text access_code$each] * 1e-9}]
    }
} message]} {
    fail "model: $message"
}
puts "model (Icarus): [join $plusargs]"

# transistors, codes 0, the chosen one and 7

set windows [dict create]
foreach each $compared {
    dict set windows $each [expr {2 * [dict get $model $each] + 20e-9}]
}
if {[catch {
    set deck [file join $dir access access.sp]
    file mkdir [file dirname $deck]
    trim::write_file $deck [access_deck $header $netlist $corner $vdd $windows]
    spice::run $deck
    set transistors [dict create]
    foreach each $compared {
        set wave [wave::read [file join $dir access access$each.dat] {clk q0 q1 rwlr sae}]
        dict set transistors $each [access_edges $wave $vdd]
    }
} message]} {
    fail "transistors: $message"
}

# comparison

# a code at which the transistors do not capture the stored 1 has no access time: only the falling edge of
# column 0 moves, and the model's figure is the slower rising edge, so that code is shown and left out
set errors {}
set timed {}
foreach each $compared {
    set edges [dict get $transistors $each]
    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    set load [load_of $measured $each]
    puts [format "code %d: CLK to RWLR model %.3f, transistors %.3f ns; RWLR to SAE model %.3f, transistors %.3f ns;\
        SAE to Q model %.3f, transistors %s up and %.3f down ns" $each \
        [dict get $parameters clock_wordline] [ns [dict get $edges rwlr]] [expr {$offset + $slope * $load}] \
        [ns [expr {[dict get $edges sae] - [dict get $edges rwlr]}]] [dict get $parameters sae_q] \
        [expr {$rise eq "none" ? "none" : [ns [expr {$rise - [dict get $edges sae]}]]}] \
        [ns [expr {$fall - [dict get $edges sae]}]]]
    if {$rise eq "none"} {
        puts [format "code %d: the transistors read the stored 1 wrong, so the code has no access time; Q falls %s ns\
            after CLK, the model gives %s ns" $each [ns $fall] [ns [dict get $model $each]]]
        continue
    }
    set tacc [expr {max($rise, $fall)}]
    dict set transistors $each tacc $tacc
    set error [expr {100.0 * abs([dict get $model $each] - $tacc) / $tacc}]
    lappend errors $error
    lappend timed $each
    puts [format "code %d: CLK to Q model %s ns, transistors %s ns, error %.2f %%" $each \
        [ns [dict get $model $each]] [ns $tacc] $error]
}
if {$code ni $timed} {
    fail "the transistors read the stored 1 wrong at the chosen code $code"
}

for {set each 0} {$each < $trim::codes} {incr each} {
    puts "tacc_code${each}_ns = [ns [dict get $model $each]] model, CLK to Q at code $each"
}
foreach each $timed {
    puts "transistor_code${each}_ns = [ns [dict get $transistors $each tacc]] transistors, CLK to Q at code $each"
}
puts "trim_code = $code trim search at 27 C and 0.5 V"
puts [format "tacc_error_pct = %.2f model against transistors, worst of codes %s" \
    [tcl::mathfunc::max {*}$errors] [join $timed {, }]]

# the macro model against the transistors on CLK to Q, by trim code
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]
source [file join $root scripts icarus.tcl]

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

proc ns {seconds} {
    format %.3f [expr {$seconds * 1e9}]
}

# netlist reading

# the seven trim capacitors of the replica, {w l} in um by thermometer bit
proc trim_capacitors {netlist} {
    set cards [dict get [trim::subckt [spice::read_text $netlist] flusram_replica] cards]
    set found [dict create]
    foreach card $cards {
        lassign [trim::instance $card] nodes model
        if {![string equal -nocase $model cap_cmim]} {
            continue
        }
        if {![regexp -nocase {^f([1-7])$} [lindex $nodes 1] -> bit]
                || ![regexp -nocase {\mw=([0-9.]+)u\M} $card -> w] || ![regexp -nocase {\ml=([0-9.]+)u\M} $card -> l]} {
            error "replica capacitor [lindex $card 0] is not a trim capacitor on f1 to f7 with w and l in um"
        }
        dict set found $bit [list $w $l]
    }
    if {[dict size $found] != 7} {
        error "the replica has [dict size $found] trim capacitors, 7 expected"
    }
    return [lmap bit {1 2 3 4 5 6 7} {dict get $found $bit}]
}

# capacitance from a node of a cell's cards to every other node, in F
proc wiring {cards node} {
    set total 0.0
    foreach card $cards {
        if {[string match -nocase c* [lindex $card 0]] && $node in [string tolower [lrange $card 1 2]]} {
            set value [lindex $card 3]
            if {![spice::is_number $value]} {
                error "capacitor [lindex $card 0] has no plain value ($value)"
            }
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# width, drain and source of a MOS card multiplied by copies, as that many fingers of the same width
proc lumped {card copies} {
    set words {}
    foreach word $card {
        if {[regexp -nocase {^(w|ad|as|pd|ps)=([0-9.]+)([fpnu]?)$} $word -> key value unit]} {
            set word "$key=[format %.6g [expr {$value * $copies}]]$unit"
        }
        lappend words $word
    }
    return [join [list {*}$words ng=$copies]]
}

# control and decoder

# the periphery bench's blocks and loads, through its first write (row 15) and first read (row 0) at the
# code asked for, with the trim capacitors of the replica beside them for an AC measurement
proc periphery_deck {header netlist capacitors code vdd} {
    global root
    set lines [split [spice::read_text [file join $root benches periphery.sp]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            break
        }
        lappend body $line
    }
    set probes {v(clk) v(wwlen) v(wwl15) v(xcell15.q) v(xctrl.latch_en) v(xrowdec.sel0) v(xrowdec.sel15)
        v(rwlen) v(rwlr) v(rwl0) v(sae) v(pchb)}
    set text [list "* flusram model: control and decoder of the periphery bench" [string trim $header] \
        ".include \"$netlist\"" {*}$body "* trim capacitors, each on its own source"]
    set bit 0
    foreach size $capacitors {
        incr bit
        lassign $size w l
        lappend text "vmim$bit mim$bit 0 dc 0 ac 1" "xmim$bit mim$bit 0 cap_cmim w=${w}u l=${l}u"
    }
    lappend text ".save [join [lmap bit {1 2 3 4 5 6 7} {string cat i(vmim$bit)}]]" \
        ".control"
    foreach bit {0 1 2} {
        if {![regexp -nocase -line "^vtrim$bit\\s" [join $body \n]]} {
            error "the periphery bench has no source vtrim$bit"
        }
        lappend text "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend text "tran 10n 2u" "wrdata periphery.dat [join $probes]" "ac lin 1 1meg 1meg"
    foreach bit {1 2 3 4 5 6 7} {
        lappend text "let mim$bit = mag(i(vmim$bit))/(2*pi*1e6)*1e15" "echo \"mim$bit = \$&mim$bit\""
    }
    lappend text ".endc" ".end"
    return [join $text \n]
}

proc periphery_edges {wave vdd} {
    set half [expr {$vdd / 2.0}]
    set write [wave::cross $wave clk $half rise 0]
    set write_end [wave::cross $wave clk $half fall $write]
    set read [wave::cross $wave clk $half rise $write_end]

    # write of row 15
    set wwl_rise [wave::cross $wave wwl15 $half rise $write]
    set wwlen_fall [wave::cross $wave wwlen $half fall $wwl_rise]
    set wwlen_fall_row [wave::cross $wave wwl15 $half fall $wwlen_fall]
    if {[wave::at $wave cell $write] >= $half} {
        error "the cell of row 15 holds a 1 before the write of a 1"
    }
    set flipped [wave::cross $wave cell $half rise $wwl_rise]
    set opened [wave::cross $wave latch $half rise $write_end]
    set selected [expr {max([wave::cross $wave new $half rise $opened], [wave::cross $wave old $half fall $opened])}]

    # read of row 0
    set rwlen_rise [wave::cross $wave rwlen $half rise $read]
    set rwlr_rise [wave::cross $wave rwlr $half rise $read]
    set rwl_rise [wave::cross $wave rwl0 $half rise $read]
    set sae_rise [wave::cross $wave sae $half rise $rwlr_rise]
    set pchb_fall [wave::cross $wave pchb $half fall $sae_rise]
    set sae_fall [wave::cross $wave sae $half fall $sae_rise]

    set clock_wordline [expr {$rwlr_rise - $read}]
    set row_rise [expr {$rwl_rise - $rwlen_rise}]
    set control [expr {$clock_wordline - $row_rise}]
    set timer [expr {$wwlen_fall - $wwl_rise - $control}]
    if {$timer <= 0} {
        error "the write wordline fell [ns [expr {$wwlen_fall - $wwl_rise}]] ns after it rose, within the control's own delay"
    }
    return [dict create clock_wordline $clock_wordline row_rise $row_rise \
        row_fall [expr {$wwlen_fall_row - $wwlen_fall}] release_sae [expr {$sae_fall - $pchb_fall}] \
        select [expr {$selected - $opened}] timer $timer flip [expr {$flipped - $wwl_rise}] \
        replica [expr {$sae_rise - $rwlr_rise}]]
}

# replica

# least squares of the relative error of t = offset + slope * load over the points {load t}
proc fit {points} {
    if {[llength $points] < 2} {
        error "a fit needs two points at least"
    }
    lassign {0 0 0 0 0} a b c d e
    foreach point $points {
        lassign $point load time
        if {![spice::is_number $load] || ![spice::is_number $time] || $time <= 0} {
            error "fit: point $point is not a load and a positive time"
        }
        set weight [expr {1.0 / ($time * $time)}]
        set a [expr {$a + $weight}]
        set b [expr {$b + $weight * $load}]
        set c [expr {$c + $weight * $load * $load}]
        set d [expr {$d + $weight * $time}]
        set e [expr {$e + $weight * $load * $time}]
    }
    set determinant [expr {$a * $c - $b * $b}]
    if {abs($determinant) <= 1e-12 * $a * $c} {
        error "fit: the loads do not differ"
    }
    return [list [expr {($d * $c - $b * $e) / $determinant}] [expr {($a * $e - $b * $d) / $determinant}]]
}

proc load_of {capacitors code} {
    set load 0.0
    foreach capacitor [lrange $capacitors 0 [expr {$code - 1}]] {
        set load [expr {$load + $capacitor}]
    }
    return $load
}

# transistors

# the top level with columns 0 and 1 as drawn; columns 2 to 15 keep only their loads on SAE, PCHB, RWL
# and Q, with the extracted wiring of each. Their cells, bitlines and write drivers are left out, since
# they hang on WWL, WE and DQ, which stay put in a read, and no bitline of theirs reaches Q. The columns'
# reset is held off, so that the 1 that initial conditions put in column 0's flop survives and one read
# moves Q both ways.
proc reduced_top {header netlist} {
    global root
    set absent 14
    set column [dict get [trim::subckt [spice::read_text $netlist] flusram_column] cards]
    set map [trim::column_map $header $netlist]

    set lines {}
    foreach line [split [spice::read_text [file join $root cells flusram.spice]] \n] {
        if {[regexp -nocase {^xcol([0-9]+)\s} $line -> index]} {
            if {$index >= 2} {
                continue
            }
            if {![regsub -nocase {\sRSTN\s} $line { VDD } line]} {
                error "column $index of the top level has no RSTN"
            }
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        lappend lines $line
    }

    # the fourteen Q pins share the lumped output driver
    lappend lines "* columns 2 to 15 as loads"
    foreach card [trim::load_cards $map 1] {
        set card [lmap word $card {expr {$word eq "load1_q" ? "Q2" : $word}}]
        lappend lines [expr {[string match -nocase x* [lindex $card 0]] ? [lumped $card $absent] : [join $card]}]
    }
    for {set pin 3} {$pin < 16} {incr pin} {
        lappend lines "rq$pin Q2 Q$pin 1"
    }
    lappend lines [format "cw_q Q2 VSS %.4g" [expr {$absent * [wiring $column q]}]] \
        [format "cw_sae SAE VSS %.4g" [expr {$absent * [wiring $column sae]}]] \
        "xload_pchb VDD PCHB VDD VDD sg13_lv_pmos w=7u l=0.3u ad=2.38p as=2.38p pd=14.68u ps=14.68u  \$ precharge gates of 14 columns" \
        [format "cw_pchb PCHB VSS %.4g" [expr {$absent * [wiring $column pchb]}]]
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "xload_rwl$row VSS RWL$row VSS VSS sg13_lv_nmos w=4.2u l=0.25u ad=1.428p as=1.428p pd=9.08u ps=9.08u  \$ read stacks of 14 columns" \
            [format "cw_rwl$row RWL$row VSS %.4g" [expr {$absent * [wiring $column rwl$row]}]]
    }
    lappend lines ".ends flusram"
    return [join $lines \n]
}

# one read of row 0 at each code, each in its own transient from the same initial conditions: column 0
# reads 0 with Q at 1 before, column 1 reads 1 with Q at 0
proc access_deck {header netlist corner vdd windows} {
    # the supply is up and the cells hold their words from the start, so reset and the read come early
    set macro::power_up 100e-9
    set macro::reset_release 50e-9
    macro::netlist $netlist
    set states {}
    for {set row 0} {$row < 16} {incr row} {
        set word [macro::checkerboard $row 0]
        foreach column {0 1} {
            set bit [expr {($word >> $column) & 1}]
            lappend states "v([macro::cell_node $column $row q])=[expr {$bit * $vdd}]" \
                "v([macro::cell_node $column $row qb])=[expr {(1 - $bit) * $vdd}]"
        }
    }
    lappend states "v(xdut.xcol0.s)=$vdd" "v(xdut.xcol0.sb)=0" "v(xdut.xcol1.s)=0" "v(xdut.xcol1.sb)=$vdd"

    set probes {v(clk) v(q0) v(q1) v(xdut.rwlr) v(xdut.sae)}
    set control [list ".ic [join $states]" ".control" "save [join $probes]"]
    dict for {code window} $windows {
        foreach bit {0 1 2} {
            lappend control "alter @vtrim$bit\[pwl\] = \[ 0 [expr {($code >> $bit) & 1 ? $vdd : 0}] \]"
        }
        lappend control "tran [format %.4g $macro::step] [format %.4e [expr {[macro::edge_time 0] + $window}]]" \
            "wrdata access$code.dat [join $probes]" "destroy all"
    }
    lappend control ".endc"

    set stop [expr {[macro::edge_time 0] + [tcl::mathfunc::max {*}[dict values $windows]]}]
    set text [macro::deck $header $netlist {{read 0}} 0 $corner $vdd $control [list 0 $vdd $stop $vdd]]
    set include ".include cells/flusram.spice"
    if {[string first $include $text] < 0} {
        error "the macro deck no longer includes the top level as $include"
    }
    return [string map [list $include [reduced_top $header $netlist]] $text]
}

# CLK to each Q edge and to the edges between, in s; an edge that never comes is "none"
proc access_edges {wave vdd} {
    set half [expr {$vdd / 2.0}]
    set clock [wave::cross $wave clk $half rise 0]
    set edges [dict create]
    foreach {name signal edge} {rwlr rwlr rise sae sae rise fall q0 fall rise q1 rise} {
        if {[catch {wave::cross $wave $signal $half $edge $clock} time]} {
            dict set edges $name none
        } else {
            dict set edges $name [expr {$time - $clock}]
        }
    }
    foreach name {rwlr sae} {
        if {[dict get $edges $name] eq "none"} {
            error "[string toupper $name] does not rise after CLK"
        }
    }
    if {[dict get $edges fall] eq "none"} {
        error "Q of column 0 does not fall after CLK, although column 0 reads 0"
    }
    return $edges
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

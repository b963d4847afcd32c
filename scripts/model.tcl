package require Tcl 8.6
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] macro.tcl]

namespace eval model {
    namespace export ns trim_capacitors wiring lumped periphery_deck periphery_edges fit load_of reduced_top \
        access_deck access_edges

    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc model::ns {seconds} {
    format %.3f [expr {$seconds * 1e9}]
}

# netlist reading

# the seven trim capacitors of the replica, {w l} in um by thermometer bit
proc model::trim_capacitors {netlist} {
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
        if {[dict exists $found $bit]} {
            error "replica capacitor [lindex $card 0] is a second capacitor on f$bit"
        }
        dict set found $bit [list $w $l]
    }
    if {[dict size $found] != 7} {
        error "the replica has [dict size $found] trim capacitors, 7 expected"
    }
    return [lmap bit {1 2 3 4 5 6 7} {dict get $found $bit}]
}

# capacitance from a node of a cell's cards to every other node, in F
proc model::wiring {cards node} {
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
proc model::lumped {card copies} {
    set words {}
    foreach word $card {
        if {[regexp -nocase {^(w|ad|as|pd|ps)=(.*)$} $word -> key size]} {
            if {![regexp -nocase {^([0-9.]+)([fpnu]?)$} $size -> value unit] || ![spice::is_number $value]} {
                error "device [lindex $card 0] has no plain size in $word"
            }
            set word "$key=[format %.6g [expr {$value * $copies}]]$unit"
        }
        lappend words $word
    }
    return [join [list {*}$words ng=$copies]]
}

# control and decoder

# the periphery bench's blocks and loads, through its first write (row 15) and first read (row 0) at the
# code asked for, with the trim capacitors of the replica beside them for an AC measurement
proc model::periphery_deck {header netlist capacitors code vdd} {
    variable root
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

proc model::periphery_edges {wave vdd} {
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
proc model::fit {points} {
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

proc model::load_of {capacitors code} {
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
proc model::reduced_top {header netlist} {
    variable root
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
proc model::access_deck {header netlist corner vdd windows} {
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

    # gear, not trapezoidal: with trapezoidal steps the solver stopped at ss_cold in the read at code 5, 446 ns
    # after CLK, on the gate of a cell's PMOS in column 0
    set trapezoidal ".option method=trap "
    if {[string first $trapezoidal $text] < 0} {
        error "the macro deck no longer sets trapezoidal integration as '$trapezoidal'"
    }
    set text [string map [list $trapezoidal ".option method=gear "] $text]
    return [string map [list $include [reduced_top $header $netlist]] $text]
}

# CLK to each Q edge and to the edges between, in s; an edge that never comes is "none"
proc model::access_edges {wave vdd} {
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

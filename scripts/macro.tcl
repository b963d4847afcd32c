package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval macro {
    # cycle and pins
    variable period 500e-9
    variable high 200e-9
    variable edge 2e-9
    variable power_up 1e-6
    # reset held through the supply ramp and one clock period after it
    variable reset_release 700e-9
    # range of the initial difference between the two nodes of a cell at power-up (V), and its seed
    variable power_up_skew {0.05 0.15}
    variable power_up_seed 1
    # time after the supply ramp over which the step stays short
    variable settle 300e-9
    variable source_ohms 2000
    variable load 5e-15

    # largest step: with itl4 100 and a 0.01 fF shunt on every node a 20 ns step carried the marches at
    # tt and fs_hot to their ends, in about 80% of the time points of a 5 ns step (see the note on
    # whole-macro transient stops)
    variable step 20e-9

    # input hold time after the rising edge, by corner (datasheet)
    variable hold {tt 20e-9 ff_hot 10e-9 fs_hot 10e-9 ss_cold 200e-9 sf_cold 100e-9}
    # inputs of the next cycle follow the falling edge by this much
    variable after_fall 5e-9

    # clock stopped low before cycle N for a time: {N seconds ...}
    variable pause {}
}

# the column comes from the netlist once it is extracted (flat, x1/n named x1_n), else from its schematic
proc macro::netlist {path} {
    variable column_flat
    if {![file isfile $path]} {
        error "macro: no netlist at $path"
    }
    set text [spice::read_text $path]
    set column_flat [regexp -nocase -line {^\s*\.subckt\s+flusram_column\s} $text]
    return $column_flat
}

proc macro::cell_node {column row node} {
    variable column_flat
    if {![info exists column_flat]} {
        error "macro: netlist not read yet"
    }
    if {$column_flat} {
        return xdut.xcol$column.xcell${row}_$node
    }
    return xdut.xcol$column.xcell$row.$node
}

# checkerboard word of a row: bit c holds (row + c) mod 2, inverted on request
proc macro::checkerboard {row inverse} {
    set word 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {(($row + $bit) % 2) != $inverse} {
            set word [expr {$word | (1 << $bit)}]
        }
    }
    return $word
}

proc macro::edge_time {k} {
    variable power_up
    variable period
    variable pause
    set time [expr {$power_up + $k * $period}]
    foreach {after length} $pause {
        if {$k >= $after} {
            set time [expr {$time + $length}]
        }
    }
    return $time
}

# operations: {write ADDR WORD} {read ADDR} {deselect ADDR WORD}
proc macro::validate {operations} {
    foreach op $operations {
        lassign $op kind addr word
        if {$kind ni {write read deselect}} {
            error "macro: unknown operation '$kind'"
        }
        if {![string is integer -strict $addr] || $addr < 0 || $addr > 15} {
            error "macro: address '$addr' out of range"
        }
        if {$kind ne "read" && (![string is integer -strict $word] || $word < 0 || $word > 0xffff)} {
            error "macro: data '$word' out of range"
        }
    }
}

# pin levels of one operation, and the scrambled levels held after the hold time
proc macro::levels {op} {
    lassign $op kind addr word
    if {$word eq ""} {
        set word 0
    }
    set levels [dict create CEN [expr {$kind eq "deselect"}] WEN [expr {$kind eq "read"}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set levels A$bit [expr {($addr >> $bit) & 1}]
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        dict set levels D$bit [expr {($word >> $bit) & 1}]
    }
    return $levels
}

proc macro::scrambled {levels} {
    dict for {pin level} $levels {
        if {[string match {[AD]*} $pin]} {
            dict set levels $pin [expr {1 - $level}]
        }
    }
    return $levels
}

# piecewise-linear source text of one pin from a list of {time level}
proc macro::pwl {name node changes vdd} {
    variable edge
    variable source_ohms
    set points [list 0 [expr {[lindex $changes 0 1] * $vdd}]]
    set level [lindex $changes 0 1]
    foreach change [lrange $changes 1 end] {
        lassign $change time next
        if {$next == $level} {
            continue
        }
        lappend points [format %.4e $time] [expr {$level * $vdd}] [format %.4e [expr {$time + $edge}]] [expr {$next * $vdd}]
        set level $next
    }
    set lines [list "v$name ${node}_src 0 pwl("]
    foreach {t v} $points {
        lappend lines "+ $t $v"
    }
    lappend lines "+ )" "r$name ${node}_src $node $source_ohms"
    return [join $lines \n]
}

# the whole deck for a list of operations
proc macro::deck {header netlist operations code corner vdd {extra {}} {supply {}}} {
    variable period
    variable high
    variable hold
    variable after_fall
    variable power_up
    variable load
    variable edge
    variable reset_release
    variable power_up_skew
    variable power_up_seed
    variable settle
    validate $operations
    if {![dict exists $hold $corner]} {
        error "macro: no hold time for corner $corner"
    }
    set hold_time [dict get $hold $corner]
    if {$hold_time + 2 * $edge >= $high + $after_fall} {
        error "macro: hold time [expr {$hold_time * 1e9}] ns reaches the next inputs"
    }
    set cycles [llength $operations]
    set stop [expr {[edge_time $cycles] + 20e-9}]

    # pin schedule
    set schedule [dict create]
    set first [levels [lindex $operations 0]]
    dict for {pin level} $first {
        dict set schedule $pin [list [list 0 $level]]
    }
    set k 0
    foreach op $operations {
        set rise [edge_time $k]
        set now [levels $op]
        if {$k > 0} {
            dict for {pin level} $now {
                dict lappend schedule $pin [list [expr {[edge_time [expr {$k - 1}]] + $high + $after_fall}] $level]
            }
        }
        dict for {pin level} [scrambled $now] {
            if {[string match {[AD]*} $pin]} {
                dict lappend schedule $pin [list [expr {$rise + $hold_time}] $level]
            }
        }
        incr k
    }
    set clock [list {0 0}]
    for {set k 0} {$k < $cycles} {incr k} {
        lappend clock [list [edge_time $k] 1] [list [expr {[edge_time $k] + $high}] 0]
    }
    dict set schedule CLK $clock
    dict set schedule RSTN [list {0 0} [list $reset_release 1]]
    for {set bit 0} {$bit < 3} {incr bit} {
        dict set schedule TRIM$bit [list [list 0 [expr {($code >> $bit) & 1}]]]
    }

    set text [list "* flusram macro, $cycles cycles at $corner, trim code $code" \
        [string trim $header] \
        "* the whole macro runs 3.5 times faster at reltol 1e-3 than at 1e-4, and reads only logic levels and edges;" \
        "* at the default abstol and vntol the solver stops where all four address latches flip together, and at" \
        "* the default trtol at edges that move many nodes at once (the array settling after the supply ramp, SAE" \
        "* rising into 16 columns at ss_cold); chgtol stays at its default, since 1e-15 took twice the time points" \
        "* in every cycle and 1e-13 stopped reads at ss_cold and sf_cold; trapezoidal integration takes 20% fewer" \
        "* Newton iterations than gear here" \
        ".option method=trap itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 cshunt=1e-17 trtol=1 klu" \
        ".include $netlist"]
    if {![netlist $netlist]} {
        lappend text ".include cells/flusram_column.spice"
    }
    lappend text ".include cells/flusram.spice" ""

    # a matched array ramps up at its metastable point, and the solver stops where 256 equal cells resolve
    # at once; each cell starts tipped one way or the other by 50 to 150 mV from a fixed seed, as mismatch
    # tips it in silicon, so the cells settle early in the ramp and at different times
    if {![llength $supply]} {
        expr {srand($power_up_seed)}
        set states {}
        for {set row 0} {$row < 16} {incr row} {
            for {set column 0} {$column < 16} {incr column} {
                set skew [format %.3f [expr {[lindex $power_up_skew 0] + rand() * ([lindex $power_up_skew 1] - [lindex $power_up_skew 0])}]]
                set tipped [expr {rand() < 0.5 ? "q" : "qb"}]
                set other [expr {$tipped eq "q" ? "qb" : "q"}]
                lappend states "v([cell_node $column $row $tipped])=$skew" "v([cell_node $column $row $other])=0"
            }
        }
        lappend text ".ic [join $states]" ""
    }

    # power-up with a point every 2 ns, on the ramp and while the array settles after it, because the solver
    # stopped on the ramp without them and after it once the step grew past 3 ns; a supply that starts from
    # the written state needs no points of its own
    if {![llength $supply]} {
        set points {}
        for {set point 0} {$point * 2e-9 < 200e-9 + $settle} {incr point} {
            lappend points [expr {$point * 2e-9}] [expr {min($point, 100) / 100.0 * $vdd}]
        }
    } else {
        set points $supply
    }
    # the source drives the supply node itself; behind 5 ohm and a 1 nF bypass the solver stopped on that node
    # in reads at sf_cold, at whichever step size
    lappend text "vsupply vdd 0 pwl([join [lmap value $points {format %.4e $value}]])" ""

    # pins
    set pins [list CLK RSTN CEN WEN]
    for {set bit 0} {$bit < 4} {incr bit} { lappend pins A$bit }
    for {set bit 0} {$bit < 16} {incr bit} { lappend pins D$bit }
    lappend pins TRIM0 TRIM1 TRIM2
    foreach pin $pins {
        lappend text [pwl [string tolower $pin] [string tolower $pin] [dict get $schedule $pin] $vdd]
    }
    set outputs {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend outputs q$bit
        lappend text "cload$bit q$bit 0 $load"
    }
    lappend text "" "xdut [join [lrange [string tolower $pins] 0 end-3]] trim0 trim1 trim2 [join $outputs] vdd 0 flusram" ""
    lappend text {*}$extra
    lappend text ".end"
    return [join $text \n]
}

# data output sampled just before the next rising edge of each read
proc macro::read_samples {operations} {
    set samples {}
    set k 0
    foreach op $operations {
        if {[lindex $op 0] eq "read"} {
            lappend samples $k [expr {[edge_time [expr {$k + 1}]] - 2e-9}]
        }
        incr k
    }
    return $samples
}

proc macro::sample_measures {operations} {
    set lines {}
    foreach {k time} [read_samples $operations] {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines "meas tran q${k}_$bit find v(q$bit) at=[format %.4e $time]"
            lappend lines "echo \"q${k}_$bit = \$&q${k}_$bit\""
        }
    }
    return $lines
}

# .ic cards that start every cell from a word of each row: {row word ...}
proc macro::initial {memory vdd} {
    set cards {}
    dict for {row word} $memory {
        for {set column 0} {$column < 16} {incr column} {
            set bit [expr {($word >> $column) & 1}]
            lappend cards "v([cell_node $column $row q])=[expr {$bit * $vdd}]" \
                "v([cell_node $column $row qb])=[expr {(1 - $bit) * $vdd}]"
        }
    }
    return $cards
}

# expected word of every read, following the writes in order from the rows that the array starts with
proc macro::expected {operations {memory {}}} {
    set result [dict create]
    set k 0
    foreach op $operations {
        lassign $op kind addr word
        switch $kind {
            write { dict set memory $addr $word }
            read {
                if {![dict exists $memory $addr]} {
                    error "macro: read of row $addr before any write"
                }
                dict set result $k [dict get $memory $addr]
            }
        }
        incr k
    }
    return $result
}

# correct bits of every read, from the sampled outputs
proc macro::check {operations values vdd {memory {}}} {
    set expected [expected $operations $memory]
    set good 0
    set bad {}
    dict for {k word} $expected {
        for {set bit 0} {$bit < 16} {incr bit} {
            set level [dict get $values q${k}_$bit]
            set read [expr {$level > $vdd / 2}]
            if {$read == (($word >> $bit) & 1)} {
                incr good
            } else {
                lappend bad "cycle $k bit $bit"
            }
        }
    }
    return [list $good $bad]
}

# words read from the sampled outputs: {k word ...}
proc macro::words {operations values vdd} {
    set words [dict create]
    foreach {k time} [read_samples $operations] {
        set word 0
        for {set bit 0} {$bit < 16} {incr bit} {
            if {![dict exists $values q${k}_$bit]} {
                error "macro: no sample of Q$bit in cycle $k"
            }
            if {[dict get $values q${k}_$bit] > $vdd / 2} {
                set word [expr {$word | (1 << $bit)}]
            }
        }
        dict set words $k $word
    }
    return $words
}

# time from the rising edge of each read to each output bit that the read must move crossing half supply,
# as {k bit seconds}; a bit that never crosses is listed with an empty time. Q starts from 0 (reset).
proc macro::output_times {operations wave vdd {memory {}}} {
    set times {}
    set held 0
    dict for {k word} [expected $operations $memory] {
        set rise [edge_time $k]
        for {set bit 0} {$bit < 16} {incr bit} {
            set new [expr {($word >> $bit) & 1}]
            if {$new == (($held >> $bit) & 1)} {
                continue
            }
            set edge [expr {$new ? "rise" : "fall"}]
            if {[catch {wave::cross $wave q$bit [expr {$vdd / 2}] $edge $rise} time]} {
                lappend times $k $bit {}
            } else {
                lappend times $k $bit [expr {$time - $rise}]
            }
        }
        set held $word
    }
    return $times
}

# time from each rising edge of a read to the rising edge of SAE
proc macro::sae_times {operations wave vdd} {
    variable period
    set times {}
    set late 0
    set k 0
    foreach op $operations {
        if {[lindex $op 0] eq "read"} {
            set rise [expr {[edge_time $k] + 1e-9}]
            if {[catch {wave::cross $wave sae [expr {$vdd / 2}] rise $rise} time]} {
                incr late
            } else {
                set delay [expr {$time - [edge_time $k]}]
                if {$delay > $period} {
                    incr late
                }
                lappend times $delay
            }
        }
        incr k
    }
    return [list $times $late]
}

# vectors of the data outputs
proc macro::outputs {} {
    set vectors {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend vectors v(q$bit)
    }
    return $vectors
}

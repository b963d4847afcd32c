package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval trim {
    namespace export margin worst choose search measure simulate figures slot

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable column [file join $root cells flusram_column.spice]
    variable bit_cell [file join $root cells flusram_cell.spice]

    # trim point and pass mark
    variable trim_temp 27
    variable trim_vdd 0.5
    variable limit_mv 60
    variable codes 8

    # codes that complete back-to-back reads at 2 MHz at ss_cold, measured with the periphery bench's blocks
    # reading on every cycle. At code 5 RBLR starts each read within 3 mV of the first and SAE is low 40 ns
    # before the next edge. At code 6 SAE falls 19 ns after the next edge, every later read starts 40 ns
    # later than the one before, and the sixth is refused, so codes 6 and 7 serve slower clocks. cycle_sae_ns
    # is the longest RWLR to SAE of the replica bench at ss_cold that was seen to complete: caps 4% larger
    # than drawn (187.5 ns, code 5 is 182 ns) keep RBLR within 5 mV and the next read on time, 8% larger
    # (192.8 ns) leave RBLR 9 mV short.
    # The search accepts codes up to 5 and rejects a die whose guard would be 6 or 7, since it runs at 27 C
    # and 0.5 V and cannot tell a slow die, on which code 6 fails back-to-back reads, from a fast one. With
    # the trim deck at reltol 1e-4 a nominal ff die first passes at code 4 and takes code 5, and an fs die
    # first passes at code 3 and takes code 4.
    variable cycle_sae_ns 190
    variable last_code 5

    # A nominal die at tt, ss, sf and ff first passes at code 4, one at fs at code 3, and of 50 mismatch
    # samples at tt and at ss none passed below 3 (the trim population record). The search therefore
    # reads three codes in one deck from the code below the one that the die's process is expected to
    # pass, which for most dies holds the first passing code, the failing code below it and the guard. It
    # steps down one code a deck while the lowest code read passes, and up while none does. A failing
    # code stands for every code below it, because each lower code raises SAE earlier, which only leaves
    # the stored 1 less swing and the capture less setup time. The stored 0 loses margin to leakage only
    # as SAE comes later, so a code that fails on it has no passing code above it. The search from the
    # start code then finds the same first passing code and rejects the same dies as one from code 0.
    variable start_code 3
    variable start_codes {ff 2 fs 2}

    # read stack of the weakest of 256 cells, {w l} in um, in place of the stored 1 in every search: 256
    # mismatch draws of the cell's stack (scripts/weak_draws.tcl, seed 1, gates and drain at VDD) against the
    # nominal stack at l = 0.18 um, which stands for a cell whose threshold lies high
    #   ss_cold: mean 193 nA, lowest 66.9 nA, stand-in 65.1 nA
    #   sf_cold: mean 417 nA, lowest 181 nA, stand-in 175 nA
    #   tt:      mean 1849 nA, lowest 1206 nA, stand-in 1188 nA
    variable weak_stack {0.3 0.18}

    # one read a code, each from its own operating point, since TRIM is static. RSTN stays high: every
    # capture flop starts cleared from an initial condition on the node that the reset pulls up, so that
    # the word it holds at the end shows what the read captured. A reset pulse, whose width had to cover
    # the slowest slave loop (32 ns on one ss sample), cost about 40 of a read's 270 time steps.
    variable release_at 10e-9
    variable wordline_at 20e-9
    variable wordline_off 420e-9
    variable stop_at 430e-9

    # the search runs at 27 C and 0.5 V and reads no code above last_code, which on an ss die raises SAE
    # within 60 ns of RWL and its flop output within about 30 ns more, so a read that captures nothing
    # ends 150 ns after RWL; a read at a corner keeps the whole window
    variable search_window {160e-9 170e-9}

    # reltol 1e-3 put the first read of a deck 7% early at tt and 16% early at ff on the trim point (code 4),
    # which moved the search's first passing code; 1e-4 costs 11 to 14% more time on a column deck. At the
    # default abstol and vntol one mismatch sample at sf_cold stopped with a timestep too small on RBL, and
    # a chgtol of 1e-15 stopped another the same way, so chgtol stays at its default
    variable reltol 1e-4
    variable edge 2e-9

    # a 5 ns step limit let the solver step across the rise of SAE on one ss sample and stop there with a
    # timestep too small
    variable max_step 2e-9

    # capture loads of the columns that the deck leaves out
    variable other_columns 14

    # loop gain of the trip point force
    variable trip_gain 20

    # the simulator, a command that takes a deck and returns its log
    variable runner spice::run
}

# margins

proc trim::margin {value v_rbl vm} {
    foreach {label number} [list "RBL voltage" $v_rbl "trip point" $vm] {
        if {![spice::is_number $number]} {
            error "trim::margin: $label $number is not a number"
        }
    }
    switch -- $value {
        1 {return [expr {$vm - $v_rbl}]}
        0 {return [expr {$v_rbl - $vm}]}
        default {error "trim::margin: the stored value must be 0 or 1, not $value"}
    }
}

proc trim::worst {margins} {
    if {![llength $margins]} {
        error "trim::worst: no margins"
    }
    set smallest {}
    foreach margin $margins {
        if {![spice::is_number $margin]} {
            error "trim::worst: $margin is not a number"
        }
        if {$smallest eq "" || $margin < $smallest} {
            set smallest $margin
        }
    }
    return [expr {double($smallest)}]
}

# margins of codes 0, 1, ... in order, "wrong" where the read captured the wrong word and "unread" for a
# code below a failing one that was not simulated; the code once the list decides it, empty while it does
# not; last is the highest code that a die may use
proc trim::choose {margins limit_mv {last {}}} {
    variable codes
    if {$last eq ""} {
        set last [expr {$codes - 1}]
    }
    if {[llength $margins] > $codes} {
        error "trim::choose: [llength $margins] margins given, at most one for each of the $codes codes"
    }
    foreach {label number} [list limit $limit_mv "last code" $last] {
        if {![spice::is_number $number]} {
            error "trim::choose: $label $number is not a number"
        }
    }
    foreach margin $margins {
        if {$margin ni {wrong unread} && ![spice::is_number $margin]} {
            error "trim::choose: margin $margin is not a number"
        }
    }
    if {[lindex $margins end] eq "unread"} {
        error "trim::choose: the highest code given was not read"
    }

    set first -1
    for {set code 0} {$code < [llength $margins]} {incr code} {
        set margin [lindex $margins $code]
        if {$margin ni {wrong unread} && $margin >= $limit_mv} {
            set first $code
            break
        }
    }
    if {$first > 0 && [lindex $margins $first-1] eq "unread"} {
        error "trim::choose: code [expr {$first - 1}] below the first passing code was not read"
    }

    if {$first == $codes - 1} {
        error "rejected: only code $first reaches $limit_mv mV, which leaves no code of guard"
    }
    if {$first >= $last || ($first < 0 && $last < $codes - 1 && [llength $margins] >= $last)} {
        error "rejected: no code below $last reaches $limit_mv mV, and code $last is the last that a die may use"
    }
    if {$first >= 0} {
        return [expr {$first + 1}]
    }
    if {[llength $margins] < $codes} {
        return {}
    }
    set numbers [lsearch -all -inline -not -regexp $margins {^(wrong|unread)$}]
    set best [expr {[llength $numbers] ? "[format %.1f [tcl::mathfunc::max {*}$numbers]] mV" : "none captured"}]
    error "rejected: no code reaches $limit_mv mV (best $best)"
}

# codes that the search reads next, from the margins {code margin ...} read so far, empty once
# trim::choose can decide; a code below a passing one is read until one fails or code 0 passes, then the
# guard after the first passing code, and with no pass the two codes after the highest read
proc trim::next_codes {read limit_mv last} {
    variable codes
    set passing {}
    dict for {code margin} $read {
        trim::check_code $code
        if {$margin ne "wrong" && $margin >= $limit_mv} {
            lappend passing $code
        }
    }
    if {[llength $passing]} {
        set first [tcl::mathfunc::min {*}$passing]
        if {$first > 0 && ![dict exists $read [expr {$first - 1}]]} {
            return [list [expr {$first - 1}]]
        }
        set guard [expr {$first + 1}]
        if {$first < $last && $guard < $codes && ![dict exists $read $guard]} {
            return [list $guard]
        }
        return {}
    }
    set highest [tcl::mathfunc::max {*}[dict keys $read]]
    if {$highest >= $codes - 1 || ($last < $codes - 1 && $highest >= $last - 1)} {
        return {}
    }
    return [lrange [list [expr {$highest + 1}] [expr {$highest + 2}]] 0 [expr {$codes - $highest - 2}]]
}

# the margins {code margin ...} as a list by code up to the highest read, "unread" for the others
proc trim::by_code {read} {
    set list {}
    for {set code 0} {$code <= [tcl::mathfunc::max {*}[dict keys $read]]} {incr code} {
        lappend list [expr {[dict exists $read $code] ? [dict get $read $code] : "unread"}]
    }
    return $list
}

# one read from a record of rbl0, rbl1 and sae (volts, seconds)

proc trim::read_at {wave vdd vm0 vm1 after} {
    foreach {label number} [list supply $vdd "trip point" $vm0 "trip point" $vm1] {
        if {![spice::is_number $number] || $number <= 0} {
            error "trim::read_at: $label $number is not a positive number"
        }
    }
    set half [expr {$vdd / 2.0}]
    set sae [wave::cross $wave sae $half rise $after]
    set margin0 [trim::margin 0 [wave::at $wave rbl0 $sae] $vm0]
    set margin1 [trim::margin 1 [wave::at $wave rbl1 $sae] $vm1]
    return [dict create sae $sae margin0 $margin0 margin1 $margin1 \
        margin [trim::worst [list $margin0 $margin1]]]
}

# the word captured: both flops clear before the read, then column b (stored 1) set and column a (stored 0)
# still clear at the end of the record; a bitline margin alone misses a sense output that has not turned
# by SAE, which happens at ss_cold, where the sense PMOS is below threshold
proc trim::captured {wave vdd before} {
    set half [expr {$vdd / 2.0}]
    if {[wave::at $wave qa $before] >= $half || [wave::at $wave qb $before] >= $half} {
        error "an output was not cleared before the read"
    }
    set end [lindex [dict get $wave time] end]
    expr {[wave::at $wave qa $end] < $half && [wave::at $wave qb $end] >= $half}
}

proc trim::format_margins {margins} {
    join [lmap margin $margins {expr {$margin in {wrong unread} ? $margin : [format %.1f $margin]}}] {, }
}

# sense trip point from a .dc sweep: the forced input where the output falls through VDD/2; with the
# record of RBL as well, RBL must sit there, which a loop that lost its hold on RBL does not give

proc trim::trip {wave name vdd {rbl {}}} {
    if {![spice::is_number $vdd] || $vdd <= 0} {
        error "trim::trip: supply $vdd is not a positive number"
    }
    set vm [wave::cross $wave $name [expr {$vdd / 2.0}] fall]
    if {$rbl ne "" && abs([wave::at $wave $rbl $vm] - $vm) > 1e-3} {
        error "trim::trip: RBL is at [format %.4f [wave::at $wave $rbl $vm]] V where $name crosses VDD/2, not at the forced [format %.4f $vm] V"
    }
    return $vm
}

# netlist reading

proc trim::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc trim::subckt {text name} {
    set inside 0
    set body {}
    foreach card [trim::cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
        } elseif {$keyword eq ".ends"} {
            return [dict create ports $ports cards $body]
        } else {
            lappend body $words
        }
    }
    error "trim: no subcircuit $name"
}

# nodes of a subcircuit instance card, without its name, model and parameters
proc trim::instance {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

proc trim::is_mos {model} {
    string match -nocase sg13_lv_?mos $model
}

proc trim::included {header} {
    set files {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend files $path
        }
    }
    return $files
}

proc trim::pins {header netlist cell} {
    foreach path [list $netlist {*}[trim::included $header]] {
        if {![file isfile $path]} {
            continue
        }
        set text [spice::read_text $path]
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> pins]} {
            return [regexp -all -inline {\S+} $pins]
        }
    }
    error "trim: no definition of $cell in the netlist or the header's includes"
}

# what the column deck needs from the column: cells by row, RBL, sense output, SAE loads
proc trim::column_map {header netlist} {
    variable column
    variable bit_cell
    if {![file isfile $column]} {
        error "trim: no column netlist at $column"
    }
    set col [trim::subckt [spice::read_text $column] flusram_column]

    # an extracted column is flat, so the bit cell comes from its schematic
    set text [spice::read_text $netlist]
    set flat [trim::flat $text]
    if {$flat} {
        set ports [dict get [trim::subckt $text flusram_column] ports]
        if {[string tolower $ports] ne [string tolower [dict get $col ports]]} {
            error "trim: the extracted column's ports differ from the schematic's"
        }
        if {![regexp -nocase -line {^\s*\.subckt\s+flusram_cell\s} $text]} {
            set text [spice::read_text $bit_cell]
        }
    }
    set cell [trim::subckt $text flusram_cell]
    set cell_nets [string tolower [join [lmap card [dict get $cell cards] {lrange $card 1 4}]]]
    foreach node {q qb} {
        if {$node ni $cell_nets} {
            error "trim: the bit cell has no latch node $node"
        }
    }

    # every element as its nodes, each node with the role it plays
    set rows [dict create]
    set rbl {}
    set elements {}
    foreach card [dict get $col cards] {
        set name [lindex $card 0]
        switch -- [string tolower [string index $name 0]] {
            c - r {
                set nodes [string tolower [lrange $card 1 2]]
                set roles {passive passive}
            }
            x {
                lassign [trim::instance $card] nodes model
                set nodes [string tolower $nodes]
                if {[string equal -nocase $model flusram_cell]} {
                    if {![regexp -nocase {^RWL([0-9]+)$} [lindex $nodes 1] -> row]} {
                        error "trim: cell $name does not sit on a row wordline"
                    }
                    dict set rows $row $name
                    lappend rbl [lindex $nodes 4]
                    set roles [lrepeat 7 cell]
                } elseif {[trim::is_mos $model]} {
                    set roles {drain gate source body}
                } else {
                    set pins [trim::pins $header $netlist $model]
                    if {[llength $pins] != [llength $nodes]} {
                        error "trim: $name has [llength $nodes] nodes and $model [llength $pins] pins"
                    }
                    set roles [lmap pin $pins {
                        expr {[regexp -nocase {^(Q|Q_N|Y|X|Z|GCLK|L_HI|L_LO)$} $pin] ? "output" : "input"}
                    }]
                }
            }
            default {
                error "trim: the column holds an element of unknown kind ($name)"
            }
        }
        lappend elements [list $card $nodes $roles]
    }

    if {[dict size $rows] != 16} {
        error "trim: the column has [dict size $rows] cells on row wordlines, 16 expected"
    }
    set rbl [lsort -unique $rbl]
    if {[llength $rbl] != 1} {
        error "trim: the cells of the column share no single read bitline ($rbl)"
    }
    set rbl [lindex $rbl 0]

    set sense {}
    foreach element $elements {
        lassign $element card nodes roles
        if {[lindex $roles 1] eq "gate" && [lindex $nodes 1] eq $rbl} {
            lappend sense [lindex $nodes 0]
        } elseif {"input" in $roles && [lindex $nodes [lsearch $roles input]] eq $rbl && [llength $nodes] == 4} {
            lappend sense [lindex $nodes [lsearch $roles output]]
        }
    }
    set sense [lsort -unique $sense]
    if {[llength $sense] != 1} {
        error "trim: no single sense output driven from $rbl ($sense)"
    }
    set sense [lindex $sense 0]

    # everything that SAE reaches through inner nets, up to the sense output and the ports
    set stops [list {*}[string tolower [dict get $col ports]] $rbl $sense]
    set open {sae}
    set seen {}
    set loads {}
    set taken {}
    while {[llength $open]} {
        set open [lassign $open net]
        lappend seen $net
        foreach element $elements {
            lassign $element card nodes roles
            if {$net ni $nodes || $card in $taken} {
                continue
            }
            if {"cell" in $roles} {
                error "trim: SAE reaches a bit cell through [join $nodes]"
            }
            lappend taken $card
            lappend loads $element
            foreach node $nodes {
                if {$node ni $stops && $node ni $seen && $node ni $open} {
                    lappend open $node
                }
            }
        }
    }
    if {![llength $loads]} {
        error "trim: nothing in the column is clocked by SAE"
    }

    # nodes that RSTN pulls up, high once the capture flop is cleared
    set cleared {}
    foreach element $elements {
        lassign $element card nodes roles
        if {[lindex $roles 1] eq "gate" && [lindex $nodes 1] eq "rstn"
                && [string match -nocase *pmos [lindex $card [llength $nodes]+1]]} {
            lappend cleared {*}[lsearch -all -inline -not -exact [list [lindex $nodes 0] [lindex $nodes 2]] vdd]
        }
    }
    set cleared [lsort -unique $cleared]
    if {![llength $cleared]} {
        error "trim: no node of the column is pulled up by RSTN"
    }
    return [dict create rows $rows rbl $rbl sense $sense stops $stops loads $loads flat $flat cleared $cleared]
}

# the netlist defines the column itself once it is extracted
proc trim::flat {text} {
    regexp -nocase -line {^\s*\.subckt\s+flusram_column\s} $text
}

# a node inside a cell of a column instance; extraction names xcell3/q as xcell3_q
proc trim::cell_node {map instance cell node} {
    if {[dict get $map flat]} {
        return $instance.${cell}_$node
    }
    return $instance.$cell.$node
}

# copies of the SAE loads for the columns that the deck leaves out
proc trim::load_cards {map copies} {
    set top {sae sae rstn vdd vdd vdd vss 0}
    set stops [dict get $map stops]
    set cards {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        foreach element [dict get $map loads] {
            lassign $element card nodes roles
            set mapped {}
            foreach node $nodes role $roles {
                if {[dict exists $top $node]} {
                    lappend mapped [dict get $top $node]
                } elseif {$node in $stops && $role in {gate input}} {
                    # an input from outside the load is held low
                    lappend mapped 0
                } elseif {$node in $stops && $role eq "passive"} {
                    error "trim: SAE load [lindex $card 0] ends on $node"
                } else {
                    lappend mapped load${copy}_$node
                }
            }
            set tail [lrange $card [expr {[llength $nodes] + 1}] end]
            lappend cards [join [list [lindex $card 0]_$copy {*}$mapped {*}$tail]]
        }
    }
    return $cards
}

proc trim::pwl {points} {
    set pairs {}
    foreach {t value} $points {
        lappend pairs "[format %.4g $t] $value"
    }
    return "pwl([join $pairs { }])"
}

# one deck for every use, one transient for each code asked for; the sense trip point sweep runs after
# the reads when asked for, weak, the sizes {w l} of a read stack in um, puts that stack in place of
# the stored 1's, window {wordline_off stop_at} shortens the reads, and early ends each read once the
# stored 1 is captured
proc trim::deck {header netlist vdd codes sweep {weak {}} {window {}} {early 0}} {
    variable reltol
    variable column
    variable release_at
    variable wordline_at
    variable wordline_off
    variable stop_at
    variable edge
    variable max_step
    variable other_columns
    variable trip_gain

    set read_off $wordline_off
    set read_stop $stop_at
    if {[llength $window]} {
        lassign [trim::check_window $window] read_off read_stop
    }
    set map [trim::column_map $header $netlist]
    set rbl [dict get $map rbl]
    set sense [dict get $map sense]

    # bench sources of one read
    set pchb [list 0 0 $release_at 0 [expr {$release_at + $edge}] "{vdd}"]
    set rwl [list 0 0 $wordline_at 0 [expr {$wordline_at + $edge}] "{vdd}" \
        $read_off "{vdd}" [expr {$read_off + $edge}] 0]

    set wwl [lrepeat 16 0]
    set rwls [list rwl {*}[lrepeat 15 0]]

    # the direct solve of the operating point failed after its 100 iterations on every deck before gmin
    # stepping found it, so noopiter goes straight to gmin stepping (109 against 210 iterations at tt,
    # same solution)
    set lines [list "* flusram column read at trim codes [join $codes {, }]" \
        $header ".option reltol=$reltol abstol=1e-10 vntol=1e-5 trtol=1 noopiter" ".include \"$netlist\""]
    if {![dict get $map flat]} {
        lappend lines ".include \"$column\""
    }
    lappend lines ""

    lappend lines "* supply and bench drive" \
        "vdd vdd 0 {vdd}" \
        "vrstn rstn_src 0 {vdd}" \
        "rrstn rstn_src rstn 1k" \
        "vpchb pchb_src 0 [trim::pwl $pchb]" \
        "rpchb pchb_src pchb 1k" \
        "vrwl rwl_src 0 [trim::pwl $rwl]" \
        "rrwl rwl_src rwl 1k"
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vtrim$bit trim${bit}_src 0 dc 0" \
            "rtrim$bit trim${bit}_src trim$bit 1k"
    }

    # column a holds 0 under fifteen 1s, column b holds 1 under fifteen 0s
    lappend lines "" "* columns, with write idle" \
        "xcola [join $wwl] [join $rwls] pchb 0 0 sae rstn qa vdd 0 flusram_column" \
        "xcolb [join $wwl] [join $rwls] pchb 0 0 sae rstn qb vdd 0 flusram_column" \
        "xqa qa_load qa vdd 0 sg13g2_inv_1" \
        "xqb qb_load qb vdd 0 sg13g2_inv_1"
    set states {}
    dict for {row cell} [dict get $map rows] {
        set a [expr {$row == 0 ? 0 : 1}]
        set b [expr {$row == 0 && ![llength $weak] ? 1 : 0}]
        foreach instance {xcola xcolb} value [list $a $b] {
            set high [trim::cell_node $map $instance $cell [expr {$value ? "q" : "qb"}]]
            set low [trim::cell_node $map $instance $cell [expr {$value ? "qb" : "q"}]]
            lappend states "v($high)={vdd}" "v($low)=0"
        }
    }
    lappend lines ".ic [join $states]"

    # capture flops cleared, those of the SAE loads too
    set load_nodes [lsort -unique [concat {*}[lmap element [dict get $map loads] {lindex $element 1}]]]
    set flops {}
    foreach node [dict get $map cleared] {
        lappend flops "v(xcola.$node)={vdd}" "v(xcolb.$node)={vdd}"
        if {$node in $load_nodes} {
            for {set copy 1} {$copy <= $other_columns} {incr copy} {
                lappend flops "v(load${copy}_$node)={vdd}"
            }
        }
    }
    lappend lines ".ic [join $flops]"

    if {[llength $weak]} {
        lassign $weak w l
        foreach number [list $w $l] {
            if {![spice::is_number $number] || $number <= 0} {
                error "trim: the weak read stack needs a width and a length in um, not $weak"
            }
        }
        # the weak stack is already the worst of 256 draws, so it takes no draw of its own in a mismatch run
        set sizes [format "w=%gu l=%gu ad=%gp as=%gp pd=%gu ps=%gu mm_ok=0" \
            $w $l [expr {$w * 0.34}] [expr {$w * 0.34}] [expr {2 * ($w + 0.34)}] [expr {2 * ($w + 0.34)}]]
        lappend lines "" "* weak read stack in place of the stored 1's, which holds 0 here" \
            "xweak_q weak_s vdd 0 0 sg13_lv_nmos $sizes" \
            "xweak_wl xcolb.$rbl rwl weak_s 0 sg13_lv_nmos $sizes"
    }

    lappend lines "" "* replica and the SAE loads of the other columns" \
        "xreplica rwl trim0 trim1 trim2 pchb sae vdd 0 flusram_replica" \
        {*}[trim::load_cards $map $other_columns]

    # 1e15 ohm leaves the read alone, 1 ohm forces RBL for the trip points. For those a gain of 20 from
    # each sense output's distance to VDD/2 closes a loop that holds RBL at its trip point, where the output
    # is at VDD/2 and RBL equals vforce; vforce in steps of VDD/10 then moves the output almost linearly
    # through VDD/2. This costs a quarter of the iterations of an open sweep of RBL in 2 mV steps and lands
    # within 0.01 mV of it. The gain stays at 0 for the reads.
    lappend lines "" "* trip point force" \
        "rforcea xcola.$rbl forcea 1e15" \
        "rforceb xcolb.$rbl forceb 1e15" \
        "eforcea forcea force xcola.$sense half 0" \
        "eforceb forceb force xcolb.$sense half 0" \
        "vforce force 0 {vdd}" \
        "vhalf half 0 {vdd / 2}"

    lappend lines "" ".control"

    # once column b's output is high the word is settled either way, since column a's output could only
    # rise on the same edge, and it can only do so when the stored 0 is below its trip point at SAE, which
    # fails the read on its margin
    if {$early} {
        lappend lines "stop when v(qb) > [format %.4g [expr {0.9 * $vdd}]]"
    }
    lappend lines \
        "save v(rwl) v(sae) v(xreplica.rblr) v(xcola.$rbl) v(xcolb.$rbl) v(xcola.$sense) v(xcolb.$sense) v(qa) v(qb)"
    foreach code $codes {
        trim::check_code $code
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "tran 0.1n [format %.4g $read_stop] 0 [format %.4g $max_step]" \
            "wrdata read$code.dat v(xcola.$rbl) v(xcolb.$rbl) v(sae) v(rwl) v(xreplica.rblr) v(qa) v(qb)" \
            "destroy all"
    }
    if {$sweep} {
        # the stop would end the sweep at its first point, where the flops hold no state
        if {$early} {
            lappend lines "delete all"
        }
        lappend lines "alter rforcea = 1" \
            "alter rforceb = 1" \
            "alter eforcea gain = $trip_gain" \
            "alter eforceb gain = $trip_gain" \
            "dc vforce 0 [format %.4g $vdd] [format %.4g [expr {$vdd / 10.0}]]" \
            "wrdata trip.dat v(xcola.$sense) v(xcolb.$sense) v(xcola.$rbl) v(xcolb.$rbl)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc trim::check_code {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "trim: code $code is outside 0 to [expr {$codes - 1}]"
    }
}

proc trim::check_window {window} {
    variable wordline_at
    lassign $window off stop
    if {[llength $window] != 2 || ![spice::is_number $off] || ![spice::is_number $stop]
            || $off <= $wordline_at || $stop < $off} {
        error "trim: a read window is {wordline_off stop_at} after RWL rises at $wordline_at s, not $window"
    }
    return [list $off $stop]
}

# every analysis in the log ran at the temperature asked for
proc trim::check_temperature {log temp analyses} {
    set seen [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $log]
    if {[llength $seen] / 2 != $analyses} {
        error "trim: the log shows [expr {[llength $seen] / 2}] analysis temperatures, $analyses expected"
    }
    foreach {-> shown} $seen {
        if {![spice::is_number $shown] || abs($shown - $temp) > 1e-6} {
            error "trim: an analysis ran at $shown C, not at $temp C"
        }
    }
}

proc trim::write_file {path text} {
    set channel [open $path w]
    try {
        puts $channel $text
    } finally {
        close $channel
    }
}

# run the column deck at the header's conditions and read the codes asked for; the trip points vm
# {vm0 vm1} of an earlier run at the same conditions spare the sweep
proc trim::simulate {header netlist dir {asked all} {vm {}} {weak {}} {window {}} {early 0}} {
    variable codes
    variable wordline_at
    variable wordline_off
    variable runner

    if {$asked eq "all"} {
        set asked {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend asked $code
        }
    }
    if {![llength $asked]} {
        error "trim: no code to read"
    }
    if {![file isfile $netlist]} {
        error "trim: no netlist at $netlist"
    }
    set conditions [spice::conditions $header]
    set vdd [dict get $conditions vdd]
    set temp [dict get $conditions temp]
    set sweep [expr {![llength $vm]}]

    file mkdir $dir
    foreach code $asked {
        file delete -force [file join $dir read$code.dat]
    }
    if {$sweep} {
        file delete -force [file join $dir trip.dat]
        set deck [file join $dir column.sp]
    } else {
        set deck [file join $dir column_[lindex $asked 0].sp]
    }
    set read_off $wordline_off
    if {[llength $window]} {
        lassign [trim::check_window $window] read_off
    }
    trim::write_file $deck [trim::deck $header $netlist $vdd $asked $sweep $weak $window $early]
    set log [{*}$runner $deck]

    trim::check_temperature $log $temp [expr {[llength $asked] + $sweep}]

    if {$sweep} {
        set trip [wave::read [file join $dir trip.dat] {sense0 sense1 rbl0 rbl1}]
        set vm [list [trim::trip $trip sense0 $vdd rbl0] [trim::trip $trip sense1 $vdd rbl1]]
    }
    lassign $vm vm0 vm1
    set middle [expr {($vm0 + $vm1) / 2.0}]

    set half [expr {$vdd / 2.0}]
    set reads [dict create]
    foreach code $asked {
        set result [catch {
            set record [wave::read [file join $dir read$code.dat] {rbl0 rbl1 sae rwl rblr qa qb}]
            if {[wave::at $record sae $wordline_at] >= $half} {
                error "SAE is high before the read at code $code"
            }
            set rise [wave::cross $record rwl $half rise $wordline_at]
            set read [trim::read_at $record $vdd $vm0 $vm1 $wordline_at]
            if {[dict get $read sae] > $read_off} {
                error "SAE rose only after the wordline fell at code $code"
            }
            dict set read sae_ns [expr {([dict get $read sae] - $rise) * 1e9}]
            dict set read trip_ns [expr {([wave::cross $record rblr $middle fall $rise] - $rise) * 1e9}]
            dict set read cell_ns [expr {([wave::cross $record rbl1 $vm1 fall $rise] - $rise) * 1e9}]
            dict set read captured [trim::captured $record $vdd $wordline_at]
        } message]
        if {$result} {
            dict set reads $code [dict create error $message]
        } else {
            dict set reads $code $read
        }
    }
    return [dict create vdd $vdd temp $temp vm $vm reads $reads decks [list $deck]]
}

proc trim::slot {run code} {
    trim::check_code $code
    if {![dict exists $run reads $code]} {
        error "trim: code $code was not read"
    }
    set read [dict get $run reads $code]
    if {[dict exists $read error]} {
        error "trim: the read at code $code failed: [dict get $read error]"
    }
    return $read
}

# first code that the search reads, by the MOS corner section of the header
proc trim::start {header} {
    variable start_code
    variable start_codes
    if {[regexp -nocase -line {^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_([a-z]+)} $header -> process]
            && [dict exists $start_codes [string tolower $process]]} {
        return [dict get $start_codes [string tolower $process]]
    }
    return $start_code
}

# search at the trim point with the weak stack as the stored 1, from the start code on; margins in mV, "wrong"
# or "unread", index = code
proc trim::search {header netlist dir} {
    variable trim_temp
    variable trim_vdd
    variable limit_mv
    variable codes
    variable last_code
    variable start_code
    variable weak_stack
    variable search_window

    set header [spice::header_at $header $trim_temp $trim_vdd]
    set run {}
    set read [dict create]
    set delays [dict create]
    set start [trim::start $header]
    set wanted {}
    for {set code $start} {$code < min($start + 3, $codes)} {incr code} {
        lappend wanted $code
    }
    while {[llength $wanted]} {
        if {$run eq ""} {
            set run [trim::simulate $header $netlist $dir $wanted {} $weak_stack $search_window 1]
        } else {
            set more [trim::simulate $header $netlist $dir $wanted [dict get $run vm] $weak_stack $search_window 1]
            dict set run reads [dict merge [dict get $run reads] [dict get $more reads]]
            dict lappend run decks {*}[dict get $more decks]
        }
        foreach code $wanted {
            set slot [trim::slot $run $code]
            dict set read $code [expr {[dict get $slot captured] ? [dict get $slot margin] * 1e3 : "wrong"}]
            dict set delays $code [dict get $slot sae_ns]
        }
        set wanted [trim::next_codes $read $limit_mv $last_code]
    }

    set margins [trim::by_code $read]
    if {[catch {trim::choose $margins $limit_mv $last_code} code]} {
        error "$code, margins by code [trim::format_margins $margins] mV"
    }
    if {$code eq ""} {
        error "trim: the search read codes [join [dict keys $read] {, }] and left the choice open"
    }
    return [dict create code $code margins $margins vm [dict get $run vm] sae_ns [trim::by_code $delays] run $run]
}

# the read at one code at the header's own conditions; margins in mV
proc trim::measure {header netlist dir code {weak {}}} {
    set run [trim::simulate $header $netlist $dir [list $code] {} $weak {} 1]
    return [trim::figures $run $code]
}

proc trim::figures {run code} {
    set read [trim::slot $run $code]
    return [dict create \
        margin1 [expr {[dict get $read margin1] * 1e3}] \
        margin0 [expr {[dict get $read margin0] * 1e3}] \
        margin [expr {[dict get $read margin] * 1e3}] \
        vm [dict get $run vm] \
        sae_ns [dict get $read sae_ns] \
        captured [dict get $read captured]]
}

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

test trip-2 {the loop holds RBL at the forced input where the output crosses} -body {
    set sweep [wave::read [file join $cases trip_loop.txt] {sense rbl}]
    near [trim::trip $sweep sense 0.5 rbl] 0.2232 1e-6
} -result 1

test trip-3 {a loop that lost RBL fails} -body {
    set sweep [wave::read [file join $cases trip_loop_lost.txt] {sense rbl}]
    trim::trip $sweep sense 0.5 rbl
} -returnCodes error -match glob -result {*RBL is at -0.7748 V*}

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

test choose-5 {nine margins fail} -body {
    trim::choose {10 20 30 40 50 60 70 80 90} 60
} -returnCodes error -match glob -result {*9 margins given*}

test choose-7 {codes read up to the first that passes decide} -body {
    trim::choose {10 20 30 40 50 60} 60
} -result 6

test choose-8 {seven failing codes leave the choice open} -body {
    trim::choose {10 20 30 40 50 55 59} 60
} -result {}

test choose-9 {no code read leaves the choice open} -body {
    trim::choose {} 60
} -result {}

test choose-10 {a wrong capture fails whatever its margin} -body {
    trim::choose {wrong 70 80 90} 60
} -result 2

test choose-11 {a guard on the last code that a die may use passes} -body {
    trim::choose {10 20 30 70} 60 4
} -result 4

test choose-12 {no pass below the last code that a die may use rejects the die} -body {
    trim::choose {10 20 30 40} 60 4
} -returnCodes error -match glob -result {rejected: no code below 4 reaches 60 mV*}

test choose-13 {a first pass on the last code that a die may use rejects the die} -body {
    trim::choose {10 20 30 40 70} 60 4
} -returnCodes error -match glob -result {rejected: no code below 4*}

test choose-14 {eight wrong captures reject the die} -body {
    trim::choose {wrong wrong wrong wrong wrong wrong wrong wrong} 60
} -returnCodes error -result {rejected: no code reaches 60 mV (best none captured)}

test choose-15 {codes not read below a failing code count as failing} -body {
    trim::choose {unread unread unread wrong 220 221} 60 5
} -result 5

test choose-16 {a first pass above a code not read fails} -body {
    trim::choose {unread unread unread 70 80 90} 60 5
} -returnCodes error -match glob -result {*code 2 below the first passing code was not read*}

test choose-17 {a list that ends on a code not read fails} -body {
    trim::choose {wrong 70 unread} 60 5
} -returnCodes error -match glob -result {*highest code given was not read*}

test choose-18 {codes not read leave a rejection to the codes that were} -body {
    trim::choose {unread unread unread wrong wrong 70} 60 5
} -returnCodes error -match glob -result {rejected: no code below 5 reaches 60 mV*}

test choose-19 {the best margin of a rejected die counts read codes only} -body {
    trim::choose {unread unread unread 8 27 41 52 59} 60
} -returnCodes error -result {rejected: no code reaches 60 mV (best 59.0 mV)}

# codes to read next

test next-1 {a nominal die is decided by codes 3 to 5} -body {
    trim::next_codes {3 wrong 4 220 5 221} 60 5
} -result {}

test next-2 {a pass at the lowest code read steps down one code} -body {
    trim::next_codes {3 215 4 218 5 220} 60 5
} -result 2

test next-3 {a pass at code 0 needs only its guard} -body {
    trim::next_codes {0 180} 60 5
} -result 1

test next-4 {no pass up to the code below the last that a die may use leaves the rejection} -body {
    trim::next_codes {3 wrong 4 wrong 5 wrong} 60 5
} -result {}

test next-5 {with every code allowed, no pass reads the next two codes} -body {
    trim::next_codes {3 wrong 4 wrong 5 wrong} 60 7
} -result {6 7}

test next-6 {a first pass on the last code that a die may use needs no guard} -body {
    trim::next_codes {3 wrong 4 wrong 5 230} 60 5
} -result {}

test next-7 {a code outside the range fails} -body {
    trim::next_codes {8 220} 60 5
} -returnCodes error -match glob -result {*code 8 is outside 0 to 7*}

test choose-6 {a non-numeric margin fails} -body {
    trim::choose {10 20 30 x 50 60 70 80} 60
} -returnCodes error -match glob -result {*not a number*}

# column deck

set header [join {
    {* tt sample 1}
    {.lib /models/cornerMOSlv.lib mos_tt_mismatch}
    {.option seed=1}
    {.temp 0}
    {.param vdd=0.45}
} \n]
set schematic_cells [file join $here .. cells flusram_cell.spice]
set flat_column [file join $cases flat_column.spice]

proc deck_lines {netlist pattern {weak {}}} {
    set deck [trim::deck $::header $netlist 0.5 {0 1} 1 $weak]
    lsearch -all -inline -glob [split $deck \n] $pattern
}

test deck-1 {the schematic column is included beside the netlist} -body {
    llength [deck_lines $schematic_cells {.include*flusram_column.spice"}]
} -result 1

test deck-2 {schematic cells start from their stored values} -body {
    set ic [lindex [deck_lines $schematic_cells {.ic *}] 0]
    list [string match {*v(xcola.xcell0.qb)={vdd} v(xcola.xcell0.q)=0 *} $ic] \
        [string match {*v(xcolb.xcell0.q)={vdd} v(xcolb.xcell0.qb)=0 *} $ic] \
        [string match {*v(xcola.xcell15.q)={vdd} v(xcola.xcell15.qb)=0 *} $ic]
} -result {1 1 1}

test deck-3 {an extracted column replaces the schematic} -body {
    llength [deck_lines $flat_column {.include*cells/flusram_column.spice"}]
} -result 0

test deck-4 {cells of an extracted column are named flat} -body {
    set ic [lindex [deck_lines $flat_column {.ic *}] 0]
    list [string match {*v(xcolb.xcell0_q)={vdd} v(xcolb.xcell0_qb)=0 *} $ic] [string match {*xcell*.q*} $ic]
} -result {1 0}

test deck-5 {an extracted column with other ports fails} -body {
    trim::deck $header [file join $cases bad_ports_column.spice] 0.5 {0} 1
} -returnCodes error -match glob -result {*ports differ*}

test deck-6 {only the codes asked for are read, each from its own operating point} -body {
    list [llength [deck_lines $schematic_cells {tran *}]] [deck_lines $schematic_cells {wrdata read*}]
} -result {2 {{wrdata read0.dat v(xcola.rbl) v(xcolb.rbl) v(sae) v(rwl) v(xreplica.rblr) v(qa) v(qb)} {wrdata read1.dat v(xcola.rbl) v(xcolb.rbl) v(sae) v(rwl) v(xreplica.rblr) v(qa) v(qb)}}}

test deck-7 {a weak read stack takes the stored 1's place on column b} -body {
    set ic [lindex [deck_lines $schematic_cells {.ic *} {0.15 0.6}] 0]
    list [deck_lines $schematic_cells {xweak_wl *} {0.15 0.6}] [string match {*v(xcolb.xcell0.qb)={vdd} v(xcolb.xcell0.q)=0 *} $ic]
} -result {{{xweak_wl xcolb.rbl rwl weak_s 0 sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok=0}} 1}

test deck-8 {a read window ends the wordline and the transient early} -body {
    set deck [split [trim::deck $header $schematic_cells 0.5 {0} 0 {} {190e-9 200e-9}] \n]
    list [llength [lsearch -all -glob $deck {tran 0.1n 2e-07 0 *}]] \
        [llength [lsearch -all -glob $deck {vrwl rwl_src 0 pwl(* 1.9e-07 {vdd} 1.92e-07 0)}]]
} -result {1 1}

test deck-9 {without a window the read keeps the whole record} -body {
    llength [deck_lines $schematic_cells {tran 0.1n 4.3e-07 0 *}]
} -result 2

test deck-10 {a window that ends before the wordline rises fails} -body {
    trim::deck $header $schematic_cells 0.5 {0} 0 {} {10e-9 20e-9}
} -returnCodes error -match glob -result {*read window*}

test deck-12 {a window may end the record where the wordline would fall} -body {
    llength [lsearch -all -glob [split [trim::deck $header $schematic_cells 0.5 {0} 0 {} {100e-9 100e-9}] \n] {tran 0.1n 1e-07 0 *}]
} -result 1

test deck-13 {every capture flop starts cleared and RSTN stays high} -body {
    set ic [lindex [deck_lines $schematic_cells {.ic v(xcola.sb)*}] 0]
    list [string match {.ic v(xcola.sb)={vdd} v(xcolb.sb)={vdd} v(load1_sb)={vdd} *v(load14_sb)={vdd}} $ic] \
        [deck_lines $schematic_cells {vrstn *}]
} -result {1 {{vrstn rstn_src 0 {vdd}}}}

test deck-14 {the cleared flops of an extracted column carry its own net names} -body {
    lindex [deck_lines $flat_column {.ic v(xcola.sb)*}] 0
} -match glob -result {.ic v(xcola.sb)={vdd} v(xcolb.sb)={vdd} *}

test deck-15 {a read ends once the word is captured only when asked} -body {
    list [lsearch -all -inline -glob [split [trim::deck $header $schematic_cells 0.45 {0} 0 {} {} 1] \n] {stop *}] \
        [deck_lines $schematic_cells {stop *}]
} -result {{{stop when v(qb) > 0.405}} {}}

test deck-17 {the stop is cleared before the trip point sweep} -body {
    set deck [split [trim::deck $header $schematic_cells 0.45 {0} 1 {} {} 1] \n]
    expr {[lsearch $deck {tran *}] < [lsearch $deck {delete all}] && [lsearch $deck {delete all}] < [lsearch $deck {dc *}]}
} -result 1

test deck-16 {the trip point loop is open for the reads and closed for the sweep} -body {
    set deck [split [trim::deck $header $schematic_cells 0.5 {0} 1] \n]
    list [lsearch -all -inline -glob $deck {eforce*}] [lsearch -all -inline -glob $deck {alter eforce*}] \
        [lsearch -all -inline -glob $deck {dc *}] [lsearch -all -inline -glob $deck {wrdata trip.dat *}]
} -result {{{eforcea forcea force xcola.so half 0} {eforceb forceb force xcolb.so half 0}} {{alter eforcea gain = 20} {alter eforceb gain = 20}} {{dc vforce 0 0.5 0.05}} {{wrdata trip.dat v(xcola.so) v(xcolb.so) v(xcola.rbl) v(xcolb.rbl)}}}

test deck-11 {a garbled window fails} -body {
    trim::deck $header $schematic_cells 0.5 {0} 0 {} {190e-9}
} -returnCodes error -match glob -result {*read window*}

# search against a stand-in simulator: SAE rises 10 ns + 8 ns a code after RWL, the stored 1's bitline is
# then the trip point less the margin that the table gives for the code, and column b's output rises 5 ns
# after SAE unless the code is listed as wrong

set stand_in [dict create margins {} temp_shown {} skip {} garble {} wrong {} uncleared 0]
set stand_in_reads {}
set stand_in_runs 0
set stand_in_decks {}

proc stand_in_write {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {if {[string equal $value nan]} {set value} else {format %.10e $value}}]]
    }
    close $channel
}

proc stand_in_ramp {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t >= $t0 && $t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc stand_in_spice {deck} {
    global stand_in stand_in_reads stand_in_runs stand_in_decks
    incr stand_in_runs
    set dir [file dirname $deck]
    set text [spice::read_text $deck]
    lappend stand_in_decks $text
    regexp -line {^\.temp\s+(\S+)} $text -> temp
    if {[dict get $stand_in temp_shown] ne ""} {
        set temp [dict get $stand_in temp_shown]
    }
    set vm0 0.26
    set vm1 0.24
    set log {}
    set code 0
    foreach line [split $text \n] {
        if {[regexp {^alter vtrim(\d) dc = (\S+)} $line -> bit level]} {
            set code [expr {$level > 0 ? $code | (1 << $bit) : $code & ~(1 << $bit)}]
        } elseif {[string match "tran *" $line] || [string match "dc *" $line]} {
            append log "Doing analysis at TEMP = [format %.6f $temp] and TNOM = 27.000000\n"
        } elseif {[regexp {^wrdata read(\d)\.dat} $line -> written]} {
            lappend stand_in_reads $written
            if {$written in [dict get $stand_in skip]} {
                continue
            }
            set rise $trim::wordline_at
            set sae [expr {$rise + 10e-9 + 8e-9 * $code}]
            set low [expr {$vm1 - [lindex [dict get $stand_in margins] $code] / 1e3}]
            set rows {}
            for {set step 0} {$step <= 460} {incr step} {
                set t [expr {$step * 1e-9}]
                set rbl1 [stand_in_ramp [list 0 0.5 $rise 0.5 $sae $low 460e-9 0.0] $t]
                set sae_v [stand_in_ramp [list 0 0 [expr {$sae - 1e-9}] 0 [expr {$sae + 1e-9}] 0.5 460e-9 0.5] $t]
                set rwl [stand_in_ramp [list 0 0 $rise 0 [expr {$rise + 2e-9}] 0.5 460e-9 0.5] $t]
                set rblr [stand_in_ramp [list 0 0.5 $rise 0.5 460e-9 0.0] $t]
                set qb [expr {[dict get $stand_in uncleared] ? 0.5 : 0.0}]
                if {$written ni [dict get $stand_in wrong]} {
                    set qb [stand_in_ramp [list 0 $qb [expr {$sae + 4e-9}] $qb [expr {$sae + 6e-9}] 0.5 460e-9 0.5] $t]
                }
                set row [list $t 0.49 $t $rbl1 $t $sae_v $t $rwl $t $rblr $t 0.0 $t $qb]
                if {$written in [dict get $stand_in garble] && $step == 100} {
                    lset row 3 nan
                }
                lappend rows $row
            }
            stand_in_write [file join $dir read$written.dat] $rows
        } elseif {[string match "wrdata trip.dat*" $line]} {
            set rows {}
            for {set step 0} {$step <= 60} {incr step} {
                set x [expr {$step * 0.01}]
                set row {}
                foreach vm [list $vm0 $vm1] {
                    lappend row $x [stand_in_ramp [list 0 0.5 [expr {$vm - 0.01}] 0.5 [expr {$vm + 0.01}] 0 0.6 0] $x]
                }
                # the loop holds RBL where it is forced
                lappend row $x $x $x $x
                lappend rows $row
            }
            stand_in_write [file join $dir trip.dat] $rows
        }
    }
    return $log
}

proc stand_in_search {margins args} {
    global stand_in stand_in_reads stand_in_runs stand_in_decks
    set stand_in [dict create margins $margins temp_shown {} skip {} garble {} wrong {} uncleared 0]
    dict for {key value} $args {
        dict set stand_in $key $value
    }
    set stand_in_reads {}
    set stand_in_runs 0
    set stand_in_decks {}
    set saved $trim::runner
    set trim::runner stand_in_spice
    try {
        trim::search $::header $::schematic_cells [makeDirectory search]
    } finally {
        set trim::runner $saved
        removeDirectory search
    }
}

test search-1 {a die that first passes at code 3 steps down to code 2 in a second run} -body {
    set search [stand_in_search {-40 12 48 71 92 110 126 139}]
    list [dict get $search code] $stand_in_reads $stand_in_runs [trim::format_margins [dict get $search margins]]
} -result {4 {3 4 5 2} 2 {unread, unread, 48.0, 71.0, 92.0, 110.0}}

test search-2 {a die that passes at every code steps down to code 0 and takes code 1} -body {
    set search [stand_in_search {223 224 225 226 226 226 226 226}]
    list [dict get $search code] $stand_in_reads $stand_in_runs
} -result {1 {3 4 5 2 1 0} 4}

test search-3 {the step down stops at the first code that fails} -body {
    set search [stand_in_search {12 61 80 95 110 126 139 150}]
    list [dict get $search code] $stand_in_reads $stand_in_runs
} -result {2 {3 4 5 2 1 0} 4}

test search-4 {no pass below the last code that a die may use rejects the die after one run} -setup {
    set saved_last $trim::last_code
    set trim::last_code 5
} -body {
    list [catch {stand_in_search {-80 -41 -12 8 27 41 52 59}} message] $message $stand_in_reads
} -cleanup {
    set trim::last_code $saved_last
} -result {1 {rejected: no code below 5 reaches 60 mV, and code 5 is the last that a die may use, margins by code unread, unread, unread, 8.0, 27.0, 41.0 mV} {3 4 5}}

test search-5 {a die that first passes at the last code is rejected} -setup {
    set saved_last $trim::last_code
    set trim::last_code 5
} -body {
    list [catch {stand_in_search {-80 -41 -12 8 27 61 90 99}} message] $message $stand_in_reads
} -cleanup {
    set trim::last_code $saved_last
} -match glob -result {1 {rejected: no code below 5 reaches*61.0 mV} {3 4 5}}

test search-16 {a first pass just below the last code that a die may use takes it as its guard} -setup {
    set saved_last $trim::last_code
    set trim::last_code 5
} -body {
    set search [stand_in_search {-80 -41 -12 8 61 90 99 99}]
    list [dict get $search code] $stand_in_reads
} -cleanup {
    set trim::last_code $saved_last
} -result {5 {3 4 5}}

test search-11 {with every code inside the cycle, no passing code rejects the die after all eight} -setup {
    set saved_last $trim::last_code
    set trim::last_code 7
} -body {
    list [catch {stand_in_search {-80 -41 -12 8 27 41 52 59}} message] $message $stand_in_reads
} -cleanup {
    set trim::last_code $saved_last
} -match glob -result {1 {rejected: no code reaches 60 mV (best 59.0 mV), margins by code unread, unread, unread, 8.0, *, 59.0 mV} {3 4 5 6 7}}

test search-12 {with every code inside the cycle, only code 7 passing rejects the die} -setup {
    set saved_last $trim::last_code
    set trim::last_code 7
} -body {
    stand_in_search {-80 -41 -12 8 27 41 52 61}
} -cleanup {
    set trim::last_code $saved_last
} -returnCodes error -match glob -result {rejected: only code 7 reaches 60 mV*}

test search-13 {a read that captures the wrong word fails its code whatever its margin} -body {
    set search [stand_in_search {223 224 225 226 226 226 226 226} wrong 0]
    list [dict get $search code] [trim::format_margins [dict get $search margins]] $stand_in_reads
} -result {2 {wrong, 224.0, 225.0, 226.0, 226.0, 226.0} {3 4 5 2 1 0}}

test search-14 {an output left high before the read fails} -body {
    stand_in_search {223 224 225 226 226 226 226 226} uncleared 1
} -returnCodes error -match glob -result {*read at code 3 failed*not cleared*}

test search-6 {trip points and margins from the stand-in's records} -body {
    set search [stand_in_search {223 96.5 225 226 226 226 226 226}]
    set read [trim::slot [dict get $search run] 1]
    list [format %.4f [lindex [dict get $search vm] 0]] [format %.4f [lindex [dict get $search vm] 1]] \
        [format %.1f [expr {[dict get $read margin1] * 1e3}]] [format %.1f [expr {[dict get $read margin0] * 1e3}]] \
        [format %.2f [dict get $read sae_ns]]
} -result {0.2600 0.2400 96.5 230.0 17.00}

test search-7 {a missing record fails} -body {
    stand_in_search {223 224 225 226 226 226 226 226} skip 1
} -returnCodes error -match glob -result {*read at code 1 failed*no file*read1.dat*}

test search-8 {a garbled record fails} -body {
    stand_in_search {223 224 225 226 226 226 226 226} garble 0
} -returnCodes error -match glob -result {*read at code 0 failed*non-number (nan)*}

test search-9 {a run at another temperature than the trim point fails} -body {
    stand_in_search {223 224 225 226 226 226 226 226} temp_shown 0
} -returnCodes error -match glob -result {*ran at 0.000000 C, not at 27.0 C*}

test search-10 {the search runs at 27 C and 0.5 V on a header at another corner} -body {
    stand_in_search {223 224 225 226 226 226 226 226}
    set deck [lindex $stand_in_decks 0]
    list [regexp -line {^\.temp 27$} $deck] [regexp -line {^\.param vdd=0.5$} $deck]
} -result {1 1}

test search-15 {the search reads the weak stack as its stored 1} -body {
    stand_in_search {223 224 225 226 226 226 226 226}
    llength [lsearch -all -glob [split [lindex $stand_in_decks 0] \n] "xweak_wl xcolb.rbl rwl weak_s 0 sg13_lv_nmos w=0.3u l=0.18u *"]
} -result 1

test search-17 {the search reads within its short window and ends a read once the word is captured} -body {
    stand_in_search {223 224 225 226 226 226 226 226}
    set deck [split [lindex $stand_in_decks 0] \n]
    list [llength [lsearch -all -glob $deck {tran 0.1n 1.7e-07 0 *}]] [lsearch -all -inline -glob $deck {stop when *}]
} -result {3 {{stop when v(qb) > 0.45}}}

test search-18 {a sense-enable after the window's wordline fall fails the code} -setup {
    set saved_window $trim::search_window
    set trim::search_window {60e-9 60e-9}
} -body {
    stand_in_search {-80 -41 -12 8 27 41 52 59}
} -cleanup {
    set trim::search_window $saved_window
} -returnCodes error -match glob -result {*read at code 4 failed: SAE rose only after the wordline fell*}

test search-19 {a nominal die that first passes at code 4 is decided in one run of three codes} -body {
    set search [stand_in_search {-80 -41 -12 40 220 221 222 222} wrong {0 1 2 3}]
    list [dict get $search code] $stand_in_reads $stand_in_runs [trim::format_margins [dict get $search margins]] \
        [llength [lsearch -all [dict get $search sae_ns] unread]]
} -result {5 {3 4 5} 1 {unread, unread, unread, wrong, 220.0, 221.0} 3}

test search-20 {the trip points are taken once, in the first run} -body {
    stand_in_search {-40 12 48 71 92 110 126 139}
    lmap deck $stand_in_decks {llength [lsearch -all -glob [split $deck \n] {dc vforce *}]}
} -result {1 0}

test search-22 {a fast die is decided in one run from code 2} -setup {
    set saved_header $header
    set header [string map {mos_tt_mismatch mos_ff_mismatch} $header]
} -body {
    set search [stand_in_search {-80 -41 12 215 218 220 221 221}]
    list [dict get $search code] $stand_in_reads $stand_in_runs
} -cleanup {
    set header $saved_header
} -result {4 {2 3 4} 1}

test search-23 {a fast die that passes only at code 4 steps up to its guard} -setup {
    set saved_header $header
    set header [string map {mos_tt_mismatch mos_fs} $header]
} -body {
    set search [stand_in_search {-80 -41 12 40 218 220 221 221}]
    list [dict get $search code] $stand_in_reads $stand_in_runs
} -cleanup {
    set header $saved_header
} -result {5 {2 3 4 5} 2}

test start-1 {the start code follows the MOS corner section} -body {
    lmap section {mos_tt mos_ss_mismatch mos_sf mos_ff mos_fs_mismatch} {
        trim::start ".lib /pdk/models/cornerMOSlv.lib $section\n.temp 27"
    }
} -result {3 3 3 2 2}

test start-2 {a header without a MOS corner section starts at the default code} -body {
    trim::start ".temp 27\n.param vdd=0.5"
} -result 3

# the search from its start code against one from code 0 (trim::choose on every code) on the tables of
# tests/cases/search_tables.txt; a table whose outcome differs is listed by name, and the tables that
# break the rule that a failing code fails every code below it are expected to differ

proc search_tables {} {
    set tables {}
    foreach line [split [spice::read_text [file join $::cases search_tables.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend tables [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
    return $tables
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [lindex [split $result ,] 0]
    }
    return [dict get $result code]
}

proc from_zero {margins last} {
    if {[catch {trim::choose $margins 60 $last} result]} {
        return [lindex [split $result ,] 0]
    }
    return $result
}

test search-21 {the search from code 3 gives the outcome of a search from code 0 on every table} -setup {
    set saved_last $trim::last_code
} -body {
    set misses {}
    set count 0
    foreach {name last table} [search_tables] {
        set trim::last_code $last
        set wrong [lsearch -all -exact $table wrong]
        set numbers [lmap margin $table {expr {$margin eq "wrong" ? 0 : $margin}}]
        set search [outcome {stand_in_search $numbers wrong $wrong}]
        if {$search ne [from_zero $table $last]} {
            lappend misses $name
        }
        incr count
    }
    list $count $misses
} -cleanup {
    set trim::last_code $saved_last
} -result {14 early-pass-then-fail}

test search-24 {the search from code 2 gives the outcome of a search from code 0 on every table} -setup {
    set saved_last $trim::last_code
    set saved_header $header
    set header [string map {mos_tt_mismatch mos_ff_mismatch} $header]
} -body {
    set misses {}
    set count 0
    foreach {name last table} [search_tables] {
        set trim::last_code $last
        set wrong [lsearch -all -exact $table wrong]
        set numbers [lmap margin $table {expr {$margin eq "wrong" ? 0 : $margin}}]
        set search [outcome {stand_in_search $numbers wrong $wrong}]
        if {$search ne [from_zero $table $last]} {
            lappend misses $name
        }
        incr count
    }
    list $count $misses
} -cleanup {
    set trim::last_code $saved_last
    set header $saved_header
} -result {14 early-pass-then-fail}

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

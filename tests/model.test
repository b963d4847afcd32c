package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_dict {values expected tolerance} {
    if {[lsort [dict keys $values]] ne [lsort [dict keys $expected]]} {
        return "keys [dict keys $values]"
    }
    dict for {key value} $expected {
        if {$value eq "none" || [dict get $values $key] eq "none"} {
            if {[dict get $values $key] ne $value} {
                return "$key is [dict get $values $key]"
            }
        } elseif {![near [dict get $values $key] $value $tolerance]} {
            return "$key is [dict get $values $key]"
        }
    }
    return ok
}

# a record with some of its columns read under the names of others
proc record {file columns {swaps {}}} {
    set names [lmap name $columns {expr {[dict exists $swaps $name] ? [dict get $swaps $name] : $name}}]
    wave::read [file join $::cases $file] $names
}

set periphery_columns {clk wwlen wwl15 cell latch new old rwlen rwlr rwl0 sae pchb high early}
set access_columns {clk q0 q1 rwlr sae low}

# trim capacitors

test capacitors-1 {seven capacitors by bit, whatever their order, case and card breaks} -body {
    model::trim_capacitors [file join $cases replica_caps.spice]
} -result {{7.69 7.69} {8.78 8.78} {10.2 10.2} {11.59 11.6} {13.48 13.48} {15.66 15.66} {18.25 18.25}}

test capacitors-2 {six capacitors fail} -body {
    model::trim_capacitors [file join $cases replica_six_caps.spice]
} -returnCodes error -match glob -result {*6 trim capacitors, 7 expected*}

test capacitors-3 {a width in metres fails} -body {
    model::trim_capacitors [file join $cases replica_cap_meters.spice]
} -returnCodes error -match glob -result {replica capacitor X3 is not a trim capacitor*}

test capacitors-4 {a MIM capacitor off the trim nodes fails} -body {
    model::trim_capacitors [file join $cases replica_cap_stray.spice]
} -returnCodes error -match glob -result {replica capacitor X8 is not a trim capacitor*}

test capacitors-5 {a netlist without the replica fails} -body {
    model::trim_capacitors [file join $cases column_wiring.spice]
} -returnCodes error -match glob -result {*no subcircuit flusram_replica*}

test capacitors-6 {a bit drawn as two capacitors fails} -body {
    model::trim_capacitors [file join $cases replica_cap_split.spice]
} -returnCodes error -match glob -result {*f7*}

# wiring

set column_cards [dict get [trim::subckt [spice::read_text [file join $cases column_wiring.spice]] flusram_column] cards]

test wiring-1 {every capacitor on the node, either end and either case} -body {
    near [model::wiring $column_cards q] 3.75e-16 1e-24
} -result 1

test wiring-2 {a capacitor between two named nodes counts for both} -body {
    list [near [model::wiring $column_cards sae] 6.5e-16 1e-24] [near [model::wiring $column_cards rwl0] 1.5e-15 1e-24] \
        [near [model::wiring $column_cards rwl1] 5e-16 1e-24]
} -result {1 1 1}

test wiring-3 {a node without capacitors has none} -body {
    model::wiring $column_cards wwl0
} -result 0.0

test wiring-4 {a value with a unit fails} -body {
    model::wiring {{Cw0 q vss 1.5f}} q
} -returnCodes error -match glob -result {*Cw0 has no plain value (1.5f)*}

# lumped copies

test lumped-1 {width, drain and source times the copies, as fingers} -body {
    model::lumped {X1 a b c d sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u} 14
} -result {X1 a b c d sg13_lv_nmos w=4.2u l=0.25u ad=1.428p as=1.428p pd=17.92u ps=17.92u ng=14}

test lumped-2 {length and other parameters stay} -body {
    model::lumped {X2 a b c d sg13_lv_pmos w=0.5u l=0.13u pre_layout=0} 3
} -result {X2 a b c d sg13_lv_pmos w=1.5u l=0.13u pre_layout=0 ng=3}

test lumped-3 {one copy is the card itself} -body {
    model::lumped {X3 a b c d sg13_lv_nmos w=0.3u l=0.25u} 1
} -result {X3 a b c d sg13_lv_nmos w=0.3u l=0.25u ng=1}

test lumped-4 {a width that is not a plain number in um fails} -body {
    model::lumped {X4 a b c d sg13_lv_nmos w=3e-07 l=0.25u} 14
} -returnCodes error -match glob -result {*X4*}

# periphery bench edges

test periphery-1 {every parameter from the write of row 15 and the read of row 0} -body {
    near_dict [model::periphery_edges [record periphery_edges.txt $periphery_columns] 0.5] \
        {clock_wordline 12e-9 row_rise 9e-9 row_fall 6e-9 release_sae 10e-9 select 13e-9 timer 22e-9 flip 7e-9
            replica 28e-9} 1e-15
} -result ok

test periphery-2 {a cell that holds a 1 before the write fails} -body {
    model::periphery_edges [record periphery_edges.txt $periphery_columns {cell high high cell}] 0.5
} -returnCodes error -match glob -result {*holds a 1 before the write*}

test periphery-3 {a wordline that falls within the control's own delay fails} -body {
    model::periphery_edges [record periphery_edges.txt $periphery_columns {wwlen early early wwlen}] 0.5
} -returnCodes error -match glob -result {the write wordline fell 1.000 ns after it rose*}

test periphery-4 {a sense-enable that never rises fails} -body {
    model::periphery_edges [record periphery_edges.txt $periphery_columns {sae high high sae}] 0.5
} -returnCodes error -match glob -result {*sae does not rise*}

# access edges

test access-1 {CLK to RWLR, SAE and both edges of Q} -body {
    near_dict [model::access_edges [record access_edges.txt $access_columns] 0.5] \
        {rwlr 12e-9 sae 40e-9 fall 50e-9 rise 52e-9} 1e-15
} -result ok

test access-2 {a stored 1 read wrong has no rising edge} -body {
    near_dict [model::access_edges [record access_edges.txt $access_columns {q1 low low q1}] 0.5] \
        {rwlr 12e-9 sae 40e-9 fall 50e-9 rise none} 1e-15
} -result ok

test access-3 {a stored 0 read wrong fails} -body {
    model::access_edges [record access_edges.txt $access_columns {q0 low low q0}] 0.5
} -returnCodes error -match glob -result {Q of column 0 does not fall*}

test access-4 {no sense-enable fails} -body {
    model::access_edges [record access_edges.txt $access_columns {sae low low sae}] 0.5
} -returnCodes error -result {SAE does not rise after CLK}

test access-5 {no replica wordline fails} -body {
    model::access_edges [record access_edges.txt $access_columns {rwlr low low rwlr}] 0.5
} -returnCodes error -result {RWLR does not rise after CLK}

# fit of RWLR to SAE against the trim load

test fit-1 {points on a line} -body {
    lassign [model::fit {{0 10} {100 20} {200 30}}] offset slope
    list [near $offset 10 1e-9] [near $slope 0.1 1e-12]
} -result {1 1}

test fit-2 {least squares of the relative error} -body {
    lassign [model::fit {{0 1} {1 2} {2 2}}] offset slope
    list [near $offset [expr {22.0 / 21}] 1e-12] [near $slope [expr {4.0 / 7}] 1e-12]
} -result {1 1}

test fit-3 {two points give the line through them} -body {
    lassign [model::fit {{0 4.228} {1715.6 28.177}}] offset slope
    list [near $offset 4.228 1e-9] [near $slope [expr {(28.177 - 4.228) / 1715.6}] 1e-12]
} -result {1 1}

test fit-4 {one point fails} -body {
    model::fit {{0 4.228}}
} -returnCodes error -match glob -result {*two points*}

test fit-5 {equal loads fail} -body {
    model::fit {{100 4.2} {100 4.3}}
} -returnCodes error -match glob -result {*loads do not differ*}

test fit-6 {a time of zero fails} -body {
    model::fit {{0 0} {100 4.3}}
} -returnCodes error -match glob -result {*not a load and a positive time*}

test fit-7 {a load that is not a number fails} -body {
    model::fit {{0 4.2} {none 4.3}}
} -returnCodes error -match glob -result {*not a load and a positive time*}

test load-1 {the trim load of a code is the sum of the capacitors below it} -body {
    set capacitors {1.5 2 3 4 5 6 7}
    list [model::load_of $capacitors 0] [model::load_of $capacitors 3] [model::load_of $capacitors 7]
} -result {0.0 6.5 28.5}

# periphery deck

test deck-1 {the trim sources follow the code} -body {
    set deck [model::periphery_deck "* header" netlist.spice {{1 1} {2 2} {3 3} {4 4} {5 5} {6 6} {7 7}} 5 0.5]
    regexp -all -inline -line {^alter vtrim.*$} $deck
} -result {{alter vtrim0 dc = 0.5} {alter vtrim1 dc = 0} {alter vtrim2 dc = 0.5}}

test deck-2 {each trim capacitor on its own source} -body {
    set deck [model::periphery_deck "* header" netlist.spice {{1 1} {2 2} {3 3} {4 4} {5 5} {6 6} {7.5 8}} 0 0.5]
    list [llength [regexp -all -inline -line {^xmim[1-7] mim[1-7] 0 cap_cmim .*$} $deck]] \
        [regexp -line -inline {^xmim7 .*$} $deck] [regexp -line -inline {^\.include .*$} $deck]
} -result {7 {{xmim7 mim7 0 cap_cmim w=7.5u l=8u}} {{.include "netlist.spice"}}}

test deck-3 {a bench without a trim source fails} -setup {
    set kept $model::root
    set model::root [file join $cases periphery_no_trim]
} -body {
    model::periphery_deck "* header" netlist.spice {{1 1} {2 2} {3 3} {4 4} {5 5} {6 6} {7 7}} 7 0.5
} -cleanup {
    set model::root $kept
} -returnCodes error -result {the periphery bench has no source vtrim2}

cleanupTests

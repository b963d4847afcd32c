# reads of the whole macro on a mismatch sample, sampled before the next rising edge, with the latest
# clock to output of the run
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]

set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set die "$corner seed $env(SIGNOFF_SEED)"

# the die's own search at 27 C and 0.5 V
if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    puts stderr "trim search failed on die $die: $search"
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code"

# worst leakage for each selected bit: even columns hold a 1 under fifteen 0s, odd columns a 0 under
# fifteen 1s; columns 0 to 7 are read in row 0 and columns 8 to 15 in row 15
set memory {}
for {set row 0} {$row < 16} {incr row} {
    set word 0
    for {set column 0} {$column < 16} {incr column} {
        set selected [expr {$column < 8 ? 0 : 15}]
        set bit [expr {$column % 2 == 0}]
        if {$row != $selected} {
            set bit [expr {!$bit}]
        }
        set word [expr {$word | ($bit << $column)}]
    }
    lappend memory $row $word
}
set inverse0 [expr {[dict get $memory 0] ^ 0xffff}]
set inverse15 [expr {[dict get $memory 15] ^ 0xffff}]
set operations [list {read 0} {read 15} [list write 0 $inverse0] [list write 15 $inverse15] {read 0} {read 15}]

# the supply is up and the cells hold their words from the start, so reset and the first edge come early; one
# more period, so that an output that settles after the last sample is still timed
set macro::edge 1e-9
set macro::power_up 300e-9
set macro::reset_release 200e-9
macro::netlist $netlist
set stop [expr {[macro::edge_time [llength $operations]] + $macro::period}]
set probes [list v(clk) v(xdut.sae) {*}[macro::outputs]]
set control [list ".ic [join [macro::initial $memory $vdd]]" ".control" "save [join $probes]" \
    "tran [format %.4g $macro::step] [format %.4e $stop]" \
    "wrdata mismatch_read.dat [join $probes]" {*}[macro::sample_measures $operations] ".endc"]
set text [macro::deck $header $netlist $operations $code $corner $vdd $control [list 0 $vdd $stop $vdd]]

# gear, not trapezoidal: with trapezoidal steps the solver stopped at ss_cold on sample 4, 101 ns after CLK
# fell in the last read, on the clock input; with gear that deck runs to its end
set trapezoidal ".option method=trap "
if {[string first $trapezoidal $text] < 0} {
    puts stderr "the macro deck no longer sets trapezoidal integration as '$trapezoidal'"
    exit 1
}
set text [string map [list $trapezoidal ".option method=gear "] $text]
set deck [file join $dir mismatch_read.sp]
set channel [open $deck w]
puts $channel $text
close $channel

if {[catch {spice::run $deck} log]} {
    puts stderr "macro run failed on die $die: $log"
    exit 1
}

# words sampled 2 ns before the next rising edge
set names {}
foreach {k time} [macro::read_samples $operations] {
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend names q${k}_$bit
    }
}
set words [macro::words $operations [spice::values $log $names] $vdd]
set wrong 0
dict for {k expected} [macro::expected $operations $memory] {
    set read [dict get $words $k]
    if {$read != $expected} {
        incr wrong
    }
    puts [format "cycle %d read row %2d: 0x%04x, expected 0x%04x%s" $k [lindex $operations $k 1] $read $expected \
        [expr {$read == $expected ? "" : " (wrong)"}]]
}

# clock to output of every bit that a read moves, and sense-enable
set wave [wave::read [file join $dir mismatch_read.dat] [lmap probe $probes {string range $probe 2 end-1}]]
dict set wave sae [dict get $wave xdut.sae]
set latest {}
set stuck 0
foreach {k bit time} [macro::output_times $operations $wave $vdd $memory] {
    if {$time eq ""} {
        puts "cycle $k: Q$bit never reached its new level"
        incr stuck
    } elseif {$latest eq "" || $time > [lindex $latest 2]} {
        set latest [list $k $bit $time]
    }
}
lassign [macro::sae_times $operations $wave $vdd] sae_times late
if {$latest eq ""} {
    puts stderr "no output bit crossed half supply on die $die"
    exit 1
}
lassign $latest k bit time
puts [format "latest output: Q%d in cycle %d, %.1f ns after CLK" $bit $k [expr {$time * 1e9}]]
puts "wrong_words = $wrong"
puts "stuck_bits = $stuck"
puts [format "clk_q_ns = %.2f" [expr {$time * 1e9}]]
if {[llength $sae_times]} {
    puts [format "sae_ns = %.2f" [expr {[tcl::mathfunc::max {*}$sae_times] * 1e9}]]
}
puts "trim_code = $code"

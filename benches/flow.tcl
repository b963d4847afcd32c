# control RTL through the stock OpenROAD flow, at a clock period scaled from 500 ns at ss_cold
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build flow]
}
file mkdir $dir

set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set slow_liberty [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set cycle_ns 500.0

proc fail {message} {
    puts stderr $message
    exit 1
}

proc liberty_condition {path name} {
    set channel [open $path r]
    set text [read $channel 20000]
    close $channel
    if {![regexp "\\m$name\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $text -> value]} {
        fail "no $name in the header of $path"
    }
    return $value
}

proc run_quiet {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        fail "[lindex $args 0] failed ($message):\n[join [lrange $lines end-25 end] \n]"
    }
}

# gate delay at the slow Liberty's conditions and at ss_cold
# the Liberty's header gives its supply and temperature, and its name the ss process. The unit, near
# each run's delay in ns, sets the edges and the pulse
set header [spice::read_text $env(SIGNOFF_HEADER)]
if {![regsub -all {\mmos_(tt|ss|ff|sf|fs)\M} $header mos_ss header]} {
    fail "no MOS corner section in $env(SIGNOFF_HEADER)"
}
set runs [list \
    liberty_slow [liberty_condition $slow_liberty nom_temperature] [liberty_condition $slow_liberty nom_voltage] 0.1 \
    ss_cold 0 0.45 60]

set decks {}
foreach {name temp vdd unit} $runs {
    set deck [file join $dir gate_$name.sp]
    set channel [open $deck w]
    puts $channel "* kit inverter with a fanout of four, ss at $vdd V and $temp C"
    puts $channel [spice::header_at $header $temp $vdd]
    puts $channel [string map [list @UNIT@ $unit] {
* the inverter under test drives four of its own, and one with the same load feeds it
.param unit=@UNIT@
vdd vdd 0 {vdd}
vin source 0 pulse(0 {vdd} {10*unit*1n} {unit*1n} {unit*1n} {20*unit*1n} {40*unit*1n})
rin source a 1k
xdrive b a vdd 0 sg13g2_inv_1
xdrive_load1 b1 b vdd 0 sg13g2_inv_1
xdrive_load2 b2 b vdd 0 sg13g2_inv_1
xdrive_load3 b3 b vdd 0 sg13g2_inv_1
xgate c b vdd 0 sg13g2_inv_1
xgate_load1 c1 c vdd 0 sg13g2_inv_1
xgate_load2 c2 c vdd 0 sg13g2_inv_1
xgate_load3 c3 c vdd 0 sg13g2_inv_1
xnext d c vdd 0 sg13g2_inv_1
xnext_load1 d1 d vdd 0 sg13g2_inv_1
xnext_load2 d2 d vdd 0 sg13g2_inv_1
xnext_load3 d3 d vdd 0 sg13g2_inv_1
xnext_load4 d4 d vdd 0 sg13g2_inv_1
.save v(b) v(c)
.tran {unit*0.01n} {60*unit*1n}
.meas tran rise_s trig v(b) val={vdd/2} fall=1 targ v(c) val={vdd/2} rise=1
.meas tran fall_s trig v(b) val={vdd/2} rise=1 targ v(c) val={vdd/2} fall=1
.end}]
    close $channel
    lappend decks $deck
}

if {[catch {spice::run_together $decks} logs]} {
    fail "gate delay runs failed: $logs"
}

set delays {}
foreach {name temp vdd unit} $runs log $logs {
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $log -> analysed] || abs($analysed - $temp) > 1e-6} {
        fail "the $name run did not simulate at $temp C"
    }
    set values [spice::values $log {rise_s fall_s}]
    set rise [expr {[dict get $values rise_s] * 1e9}]
    set fall [expr {[dict get $values fall_s] * 1e9}]
    foreach delay [list $rise $fall] {
        if {$delay <= 0 || $delay > 5 * $unit} {
            fail "the $name delay of $delay ns lies outside the run's window"
        }
    }
    set delay [expr {($rise + $fall) / 2}]
    dict set delays $name $delay
    puts [format "sg13g2_inv_1 with a fanout of four, ss at %s V and %s C: rise %.4g ns, fall %.4g ns, mean %.4g ns" \
        $vdd $temp $rise $fall $delay]
}

set ratio [expr {[dict get $delays liberty_slow] / [dict get $delays ss_cold]}]
set clock_ns [format %.4f [expr {$cycle_ns * $ratio}]]
puts [format "delay ratio, slow Liberty over ss_cold: %.5g" $ratio]
puts "clock period: $cycle_ns ns at ss_cold is $clock_ns ns at the slow Liberty"

# flow
set work [file join $dir orfs]
file delete -force $work
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    NUM_CORES=2 FLUSRAM_CLOCK_NS=$clock_ns]
run_quiet [file join $dir flow.log] {*}$make finish

set design ihp-sg13g2/flusram_ctrl/base
set results [file join $work results $design]
set logs [file join $work logs $design]

# routing and antenna violations after detailed routing
set route [spice::read_text [file join $logs 5_2_route.json]]
foreach {name metric} {
    routing detailedroute__route__drc_errors
    antenna detailedroute__antenna__violating__nets
} {
    if {![regexp "\"$metric\"\\s*:\\s*(\[0-9\]+)" $route -> count]} {
        fail "no $metric in the routing metrics"
    }
    set found($name) $count
}

# the kit's DRC deck on the final GDS, one thread
# the global density rules are the chip's, which fills the whole die, so they are counted apart
set drc_deck [file join $platform drc sg13g2_minimal.lydrc]
foreach {name density} {drc false density true} {
    set report [file join $dir drc_$name.lyrdb]
    file delete $report
    run_quiet [file join $dir drc_$name.log] klayout -b -r $drc_deck -rd in_gds=[file join $results 6_final.gds] \
        -rd report_file=$report -rd threads=1 -rd densityRules=$density
    set found($name) [regexp -all {<item>} [spice::read_text $report]]
}
set found(density) [expr {$found(density) - $found(drc)}]

set violations [expr {$found(routing) + $found(drc) + $found(antenna)}]
puts "routing violations $found(routing), DRC markers $found(drc), antenna violations $found(antenna),\
    global density markers $found(density) (not counted)"

# worst setup and hold at each corner, on the extracted final layout
set slack_log [file join $dir slack.log]
run_quiet $slack_log {*}$make RUN_SCRIPT=[file join $root flow slack.tcl] run
set text [spice::read_text $slack_log]
foreach corner {slow fast} {
    set worst {}
    foreach check {setup hold} {
        if {![regexp "${corner}_${check}_ns = (\[-0-9.eE+\]+)" $text -> slack]} {
            fail "no $check slack at the $corner corner in $slack_log"
        }
        lappend worst $slack
    }
    puts [format "%s corner: setup %.4f ns, hold %.4f ns" $corner {*}$worst]
    set corner_slack($corner) [tcl::mathfunc::min {*}$worst]
}

puts "clock_ns = $clock_ns"
puts "density_markers = $found(density)"
puts "violations = $violations"
puts [format "slack_slow_ns = %.4f" $corner_slack(slow)]
puts [format "slack_fast_ns = %.4f" $corner_slack(fast)]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
set trim::reltol 1e-4

set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)

if {[catch {
    set run [trim::simulate $header $netlist [file join $dir codes]]
    set reads {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        lappend reads [trim::slot $run $code]
    }
} message]} {
    puts stderr "replica sweep failed: $message"
    exit 1
}

# replica time to trip over the cell's time to swing RBL by the same amount
set trips {}
for {set code 0} {$code < $trim::codes} {incr code} {
    set read [lindex $reads $code]
    set trip [dict get $read trip_ns]
    set cell [dict get $read cell_ns]
    if {$trip <= 0 || $cell <= 0} {
        puts stderr "the replica or the cell at code $code trips before RWLR rises"
        exit 1
    }
    lappend trips $trip
    puts [format "code %d: RWLR to RBLR trip %.3f ns, to SAE %.3f ns, cell %.3f ns, r %.3f" \
        $code $trip [dict get $read sae_ns] $cell [expr {$trip / $cell}]]
}

# neighbouring codes, later over earlier
set steps {}
for {set code 1} {$code < $trim::codes} {incr code} {
    lappend steps [expr {[lindex $trips $code] / [lindex $trips $code-1]}]
}
puts "steps of the time to trip [join [lmap step $steps {format %.3f $step}] {, }]"
set sense {}
for {set code 1} {$code < $trim::codes} {incr code} {
    lappend sense [format %.3f [expr {[dict get [lindex $reads $code] sae_ns] / [dict get [lindex $reads $code-1] sae_ns]}]]
}
puts "steps of RWLR to SAE [join $sense {, }]"

for {set code 0} {$code < $trim::codes} {incr code} {
    set read [lindex $reads $code]
    puts [format "sae%d_ns = %.3f" $code [dict get $read sae_ns]]
    puts [format "r%d = %.3f" $code [expr {[dict get $read trip_ns] / [dict get $read cell_ns]}]]
}
puts [format "step_min = %.3f" [tcl::mathfunc::min {*}$steps]]
puts [format "step_max = %.3f" [tcl::mathfunc::max {*}$steps]]

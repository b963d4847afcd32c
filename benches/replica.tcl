set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)

if {[catch {
    set run [trim::simulate $header $netlist [file join $dir codes]]
    set delays {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        lappend delays [dict get [trim::slot $run $code] sae_ns]
    }
} message]} {
    puts stderr "replica sweep failed: $message"
    exit 1
}

# neighbouring codes, later over earlier
set steps {}
for {set code 1} {$code < $trim::codes} {incr code} {
    set earlier [lindex $delays $code-1]
    if {$earlier <= 0} {
        puts stderr "sense-enable at code [expr {$code - 1}] does not follow RWLR ($earlier ns)"
        exit 1
    }
    lappend steps [expr {[lindex $delays $code] / $earlier}]
}

for {set code 0} {$code < $trim::codes} {incr code} {
    puts [format "sae%d_ns = %.3f" $code [lindex $delays $code]]
}
puts [format "step_min = %.3f" [tcl::mathfunc::min {*}$steps]]
puts [format "step_max = %.3f" [tcl::mathfunc::max {*}$steps]]

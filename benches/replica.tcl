set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)

# the record runs on 130 ns past the wordline, more than the capture of code 7 at ss_cold needs to reach Q
# (about 45 ns after SAE, which rises 340 ns into the deck)
if {[catch {
    set run [trim::simulate $header $netlist [file join $dir codes] all {} {} [list $trim::wordline_off 550e-9]]
    set reads {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        lappend reads [trim::slot $run $code]
    }
} message]} {
    puts stderr "replica sweep failed: $message"
    exit 1
}

# replica time to trip over the cell's time to swing RBL by the same amount
for {set code 0} {$code < $trim::codes} {incr code} {
    set read [lindex $reads $code]
    set trip [dict get $read trip_ns]
    set cell [dict get $read cell_ns]
    if {$trip <= 0 || $cell <= 0} {
        puts stderr "the replica or the cell at code $code trips before RWLR rises"
        exit 1
    }
    puts [format "code %d: RWLR to RBLR trip %.3f ns, to SAE %.3f ns, cell %.3f ns, r %.3f, word %s" \
        $code $trip [dict get $read sae_ns] $cell [expr {$trip / $cell}] \
        [expr {[dict get $read captured] ? "captured" : "wrong"}]]
}

# neighbouring codes, later over earlier, on the whole time from RWLR to SAE
set steps {}
set trips {}
for {set code 1} {$code < $trim::codes} {incr code} {
    set read [lindex $reads $code]
    set before [lindex $reads $code-1]
    lappend steps [expr {[dict get $read sae_ns] / [dict get $before sae_ns]}]
    lappend trips [format %.3f [expr {[dict get $read trip_ns] / [dict get $before trip_ns]}]]
}
puts "steps of RWLR to SAE [join [lmap step $steps {format %.3f $step}] {, }]"
puts "steps of the time to trip alone [join $trips {, }]"

# codes whose RWL to SAE is within the longest that completed back-to-back reads at ss_cold
set fitting -1
for {set code 0} {$code < $trim::codes} {incr code} {
    if {[dict get [lindex $reads $code] sae_ns] <= $trim::cycle_sae_ns} {
        set fitting $code
    }
}
set slower [lrange {0 1 2 3 4 5 6 7} [expr {$fitting + 1}] end]
puts "RWL to SAE within the $trim::cycle_sae_ns ns that complete back-to-back reads at ss_cold: codes 0 to\
    $fitting ([expr {[llength $slower] ? "codes [join $slower {, }] serve slower clocks" : "every code"}]),\
    and the search accepts codes up to $trim::last_code"

for {set code 0} {$code < $trim::codes} {incr code} {
    set read [lindex $reads $code]
    puts [format "sae%d_ns = %.3f" $code [dict get $read sae_ns]]
    puts [format "r%d = %.3f" $code [expr {[dict get $read trip_ns] / [dict get $read cell_ns]}]]
}
puts [format "step_min = %.3f" [tcl::mathfunc::min {*}$steps]]
puts [format "step_max = %.3f" [tcl::mathfunc::max {*}$steps]]
puts "cycle_code = $fitting"

# a code that fits the cycle at ss_cold must never be one that the search rejects
if {$env(SIGNOFF_CORNER) eq "ss_cold" && $fitting > $trim::last_code} {
    puts stderr "code $fitting fits the read cycle at ss_cold, but the search rejects codes above $trim::last_code"
    exit 1
}

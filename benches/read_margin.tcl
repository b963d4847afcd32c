set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set die "$env(SIGNOFF_CORNER) seed $env(SIGNOFF_SEED)"

# search at 27 C and 0.5 V
if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    if {[string match rejected:* $search]} {
        puts "die $die $search"
    } else {
        puts stderr "trim search failed on die $die: $search"
    }
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code, margins by code [join [lmap margin [dict get $search margins] {format %.1f $margin}] {, }] mV"

# read at the corner with the chosen code
# at the trim point itself the search deck is the measurement deck, so its run serves both
set trim_header [spice::header_at $header $trim::trim_temp $trim::trim_vdd]
if {[catch {
    if {$trim_header eq $header} {
        trim::figures [dict get $search run] $code
    } else {
        trim::measure $header $netlist [file join $dir measure] $code
    }
} read]} {
    puts stderr "read at code $code failed on die $die: $read"
    exit 1
}
lassign [dict get $read vm] vm0 vm1
puts [format "read at code %d: stored 1 %.1f mV, stored 0 %.1f mV, trip points %.1f and %.1f mV, sense-enable %.2f ns after RWLR" \
    $code [dict get $read margin1] [dict get $read margin0] [expr {$vm0 * 1e3}] [expr {$vm1 * 1e3}] [dict get $read sae_ns]]

puts [format "margin_mv = %.2f" [dict get $read margin]]
puts "trim_code = $code"

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

# the extracted column reaches the decks through the netlist, which defines flusram_column itself
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set die "$env(SIGNOFF_CORNER) seed $env(SIGNOFF_SEED)"
if {![trim::flat [spice::read_text $netlist]]} {
    puts stderr "column bench on die $die: the netlist holds no extracted flusram_column"
    exit 1
}

# trim search at 27 C and 0.5 V
if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    if {[string match rejected:* $search]} {
        puts "die $die $search"
    } else {
        puts stderr "trim search failed on die $die: $search"
    }
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code, margins by code [trim::format_margins [dict get $search margins]] mV"

# read at the corner
if {[catch {trim::measure $header $netlist [file join $dir measure] $code} read]} {
    puts stderr "read at code $code failed on die $die: $read"
    exit 1
}
if {![dict get $read captured]} {
    puts stderr "read at code $code on die $die captured the wrong word (bitline margin [format %.1f [dict get $read margin]] mV)"
    exit 1
}
lassign [dict get $read vm] vm0 vm1
puts [format "extracted column at code %d: stored 1 %.1f mV, stored 0 %.1f mV, trip points %.1f and %.1f mV, sense-enable %.2f ns after RWLR" \
    $code [dict get $read margin1] [dict get $read margin0] [expr {$vm0 * 1e3}] [expr {$vm1 * 1e3}] [dict get $read sae_ns]]

puts [format "margin_mv = %.2f" [dict get $read margin]]
puts "trim_code = $code"

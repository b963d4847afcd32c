# trim search on mismatch samples of the corner's process, for the spread of chosen codes
# usage: tclsh benches/population.tcl [SAMPLES]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

set samples [expr {[llength $argv] ? [lindex $argv 0] : 50}]
set corner $env(SIGNOFF_CORNER)
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set nominal [spice::read_text $env(SIGNOFF_HEADER)]

# the corner's header with the mismatch sections of the kit and the sample's seed, as signoff writes it
proc sample_header {header sample} {
    set lines {}
    foreach line [split $header \n] {
        if {[regexp {^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\S+)$} $line -> head section]} {
            set line $head${section}_mismatch
        } elseif {[regexp {^\.option\s} $line]} {
            if {![regsub {\mseed=\d+} $line "seed=$sample" line]} {
                set line "$line seed=$sample"
            }
        } elseif {[regexp {^\*} $line] && ![llength $lines]} {
            set line "$line sample $sample"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# CPU seconds of the simulator runs that this process has waited for
proc child_cpu {} {
    set fields [regexp -all -inline {\S+} [regsub {^.*\) } [spice::read_text /proc/self/stat] {}]]
    expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}
}

set chosen [dict create]
set rejects {}
set times {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set header [sample_header $nominal $sample]
    set start [child_cpu]
    set failed [catch {trim::search $header $netlist [file join $dir sample$sample]} search]
    set cpu [expr {[child_cpu] - $start}]
    lappend times $cpu
    if {$failed && [string match rejected:* $search]} {
        lappend rejects $sample
        puts [format "sample %d: %s (%.1f s)" $sample $search $cpu]
    } elseif {$failed} {
        puts stderr "sample $sample: the search failed: $search"
        exit 1
    } else {
        dict lappend chosen [dict get $search code] $sample
        puts [format "sample %d: code %d, margins by code %s mV (%.1f s)" $sample [dict get $search code] \
            [trim::format_margins [dict get $search margins]] $cpu]
    }
}

puts "chosen codes at $corner, $samples samples:"
for {set code 0} {$code < $trim::codes} {incr code} {
    set which [expr {[dict exists $chosen $code] ? [dict get $chosen $code] : {}}]
    puts [format "  code %d: %2d %s" $code [llength $which] [string repeat # [llength $which]]]
}
puts [format "  rejected: %d%s" [llength $rejects] [expr {[llength $rejects] ? " (samples [join $rejects {, }])" : ""}]]
if {[dict size $chosen]} {
    set latest [tcl::mathfunc::max {*}[dict keys $chosen]]
    puts "slowest sample: code $latest (samples [join [dict get $chosen $latest] {, }])"
}
puts [format "CPU time of a search: mean %.1f s, least %.1f s, most %.1f s, all %.1f min" \
    [expr {[tcl::mathop::+ {*}$times] / [llength $times]}] [tcl::mathfunc::min {*}$times] \
    [tcl::mathfunc::max {*}$times] [expr {[tcl::mathop::+ {*}$times] / 60.0}]]

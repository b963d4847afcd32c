package require Tcl 8.6

namespace eval vectors {
    namespace export read_list rising_edges stop_time operations schedule pwl crossings by_cycle steps \
        compare

    # pin widths; A and D are written in hex, the others in decimal
    variable widths {CLK 1 RSTN 1 CEN 1 WEN 1 A 4 D 16 TRIM 3}
}

# a vector list: lines of a time in ns and pin=value pairs, '#' comments; every pin is set on the first
# line, at time 0, and TRIM only there
proc vectors::read_list {path} {
    variable widths
    if {![file isfile $path]} {
        error "vectors: no vector list at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set events {}
    set last -1.0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        if {![string is double -strict $time] || $time < 0} {
            error "vectors: line $number of $path does not start with a time: $line"
        }
        if {$time < $last} {
            error "vectors: line $number of $path goes back in time to $time ns"
        }
        if {[llength $fields] < 2} {
            error "vectors: line $number of $path sets no pin"
        }
        set last $time
        foreach field [lrange $fields 1 end] {
            if {![regexp {^([A-Z]+)=([0-9a-fA-F]+)$} $field -> pin text]} {
                error "vectors: line $number of $path has a garbled field: $field"
            }
            if {![dict exists $widths $pin]} {
                error "vectors: line $number of $path sets an unknown pin $pin"
            }
            if {$pin in {A D}} {
                set value [scan $text %x]
            } else {
                set value [expr {[string is digit $text] ? [scan $text %d] : -1}]
            }
            if {$value < 0 || $value >= (1 << [dict get $widths $pin])} {
                error "vectors: line $number of $path gives $pin the value $text, out of its range"
            }
            if {$pin eq "TRIM" && $time > 0} {
                error "vectors: line $number of $path changes TRIM, which is static"
            }
            lappend events [list [expr {double($time)}] $pin $value]
        }
    }

    if {![llength $events]} {
        error "vectors: $path holds no pin operation"
    }
    set first [lsearch -all -inline -exact -real -index 0 $events 0.0]
    foreach pin [dict keys $widths] {
        if {[lsearch -exact -index 1 $first $pin] < 0} {
            error "vectors: $path does not set $pin at time 0"
        }
    }
    if {![llength [rising_edges $events]]} {
        error "vectors: $path never raises CLK"
    }
    return $events
}

# pin levels after every operation up to and including the given time
proc vectors::levels_at {events time} {
    set levels {}
    foreach event $events {
        lassign $event at pin value
        if {$at > $time} {
            break
        }
        dict set levels $pin $value
    }
    return $levels
}

proc vectors::rising_edges {events} {
    set edges {}
    set clock {}
    foreach event $events {
        lassign $event at pin value
        if {$pin ne "CLK"} {
            continue
        }
        if {$clock eq "0" && $value == 1} {
            lappend edges $at
        }
        set clock $value
    }
    return $edges
}

# one clock period after the last rising edge, the period being the gap between the last two
proc vectors::stop_time {events} {
    set edges [rising_edges $events]
    if {[llength $edges] < 2} {
        error "vectors: the list needs two rising edges to give a period"
    }
    set last [lindex $edges end]
    set stop [expr {2 * $last - [lindex $edges end-1]}]
    if {[lindex $events end 0] >= $stop} {
        error "vectors: the list runs past one period after its last rising edge"
    }
    return $stop
}

# what each rising edge asks for, from the pins just before it
proc vectors::operations {events} {
    set names {}
    foreach edge [rising_edges $events] {
        set levels [levels_at [lsearch -all -inline -not -exact -index 1 $events CLK] $edge]
        if {![dict get $levels RSTN]} {
            lappend names "reset"
        } elseif {[dict get $levels CEN]} {
            lappend names "deselect"
        } elseif {[dict get $levels WEN]} {
            lappend names "read [dict get $levels A]"
        } else {
            lappend names "write [dict get $levels A] [format %04x [dict get $levels D]]"
        }
    }
    return $names
}

# the level of every single-bit node of the deck (clk, a0, d15, trim2, ...) over time
proc vectors::schedule {events} {
    variable widths
    set result {}
    foreach event $events {
        lassign $event at pin value
        set width [dict get $widths $pin]
        for {set bit 0} {$bit < $width} {incr bit} {
            set node [string tolower $pin][expr {$width > 1 ? $bit : ""}]
            set level [expr {($value >> $bit) & 1}]
            if {[dict exists $result $node] && [lindex [dict get $result $node] end 1] == $level} {
                continue
            }
            dict lappend result $node [list $at $level]
        }
    }
    return $result
}

# a piecewise-linear source of a node's levels, each change ramping over the edge time from the
# time it is given, or a constant level; times in ns, levels 0 and {vdd}
proc vectors::pwl {changes edge} {
    set points {}
    set level {}
    foreach change $changes {
        lassign $change at value
        set text [expr {$value ? "{vdd}" : "0"}]
        if {$at <= 0} {
            set points [list 0 $text]
        } else {
            lappend points [format %gn $at] $level [format %gn [expr {$at + $edge}]] $text
        }
        set level $text
    }
    if {[llength $points] == 2} {
        return [lindex $points 1]
    }
    return "pwl([join $points])"
}

# times at which a sampled signal crosses the threshold, linearly between samples, with 1 for a rise and
# 0 for a fall
proc vectors::crossings {times values threshold} {
    if {[llength $times] != [llength $values]} {
        error "vectors: [llength $times] times against [llength $values] values"
    }
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "vectors: sample $time, $value is not a number"
        }
        if {$previous_time ne ""} {
            if {$time < $previous_time} {
                error "vectors: samples go back in time at $time"
            }
            set before [expr {$previous_value - $threshold}]
            set after [expr {$value - $threshold}]
            if {($before < 0 && $after >= 0) || ($before >= 0 && $after < 0)} {
                set at [expr {$previous_time + ($time - $previous_time) * $before / ($before - $after)}]
                lappend found [list $at [expr {$after >= 0}]]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# edges {time name level} split into cycles by the rising edges of the clock; edges ahead of the first
# rising edge are dropped
proc vectors::by_cycle {clock edges} {
    set cycles [lrepeat [llength $clock] {}]
    foreach edge [lsort -real -index 0 $edges] {
        set at [lindex $edge 0]
        set cycle -1
        foreach start $clock {
            if {$start > $at} {
                break
            }
            incr cycle
        }
        if {$cycle >= 0} {
            lset cycles $cycle end+1 $edge
        }
    }
    return $cycles
}

# the edges of one cycle as steps in time order, each step the edges at the same time, each edge
# written NAME+ or NAME-
proc vectors::steps {edges} {
    set steps {}
    set step {}
    set time {}
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge at name level
        set token $name[expr {$level ? "+" : "-"}]
        if {$time ne "" && $at == $time} {
            lappend step $token
        } else {
            if {[llength $step]} {
                lappend steps $step
            }
            set step [list $token]
            set time $at
        }
    }
    if {[llength $step]} {
        lappend steps $step
    }
    return $steps
}

# the problems with an order of edges against steps in which edges of the same step may come in any
# order; an empty list when they agree
proc vectors::compare {steps order} {
    set place {}
    set index 0
    foreach step $steps {
        foreach token $step {
            dict lappend place $token $index
        }
        incr index
    }

    set problems {}
    set seen {}
    set reached 0
    foreach token $order {
        set count [expr {[dict exists $seen $token] ? [dict get $seen $token] : 0}]
        dict set seen $token [expr {$count + 1}]
        if {![dict exists $place $token] || $count >= [llength [dict get $place $token]]} {
            lappend problems "$token is not in the other order"
            continue
        }
        set at [lindex [dict get $place $token] $count]
        if {$at < $reached} {
            lappend problems "$token comes after [join [lindex $steps $reached] {, }]"
        } else {
            set reached $at
        }
    }
    dict for {token indices} $place {
        set count [expr {[dict exists $seen $token] ? [dict get $seen $token] : 0}]
        if {$count < [llength $indices]} {
            lappend problems "$token is missing"
        }
    }
    return $problems
}

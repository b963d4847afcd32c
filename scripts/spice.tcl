package require Tcl 8.6

namespace eval spice {
    namespace export run read_log values header_at conditions is_number

    # log lines that void a run
    variable error_patterns {
        {^\s*error\M}
        {\merror:}
        {^\s*fatal\M}
        {timestep too small}
        {aborted}
        {interrupted due to error}
        {singular matrix}
        {is not available}
        {no such (vector|command|file)}
        {unable to (find|open)}
        {could not|couldn't|cannot open}
        {unknown (model|subckt|subcircuit|device|parameter)}
        {undefined parameter}
        {too (few|many) parameters}
        {failed!}
    }
}

proc spice::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc spice::errors {text} {
    variable error_patterns
    set found {}
    set held {}
    foreach line [split $text \n] {
        # a singular matrix on the way to an operating point that gmin or source stepping then found is a
        # failed try, not a fault; it counts only when no completed stepping follows before the transient starts
        if {[regexp -nocase {singular matrix} $line]} {
            lappend held [string trim $line]
            continue
        }
        if {[regexp -nocase {(gmin|source) stepping completed} $line]} {
            set held {}
            continue
        }
        if {[regexp -nocase {initial transient solution} $line]} {
            lappend found {*}$held
            set held {}
        }
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    lappend found {*}$held
    return $found
}

proc spice::run {deck} {
    return [lindex [spice::run_together [list $deck]] 0]
}

# decks run side by side, one ngspice each; the logs come back in the order of the decks
proc spice::run_together {decks} {
    set runs {}
    foreach deck $decks {
        if {![file isfile $deck]} {
            error "spice::run: no deck at $deck"
        }
        set deck [file normalize $deck]
        set log [file rootname $deck].log
        file delete -force $log
        lappend runs $deck $log
    }

    # ngspice resolves includes and output files from its working folder; its console output goes to a
    # file, since a full pipe would stop it
    set channels {}
    set here [pwd]
    try {
        foreach {deck log} $runs {
            cd [file dirname $deck]
            set console [file rootname $deck].out
            if {[catch {open |[list ngspice -b -o $log $deck >& $console] w} channel]} {
                error "spice::run: ngspice could not run on $deck: $channel"
            }
            lappend channels $channel
        }
    } on error {message} {
        foreach channel $channels {
            catch {close $channel}
        }
        error $message
    } finally {
        cd $here
    }

    # close waits for each run and raises its exit status
    set failures {}
    foreach channel $channels {deck log} $runs {
        if {[catch {close $channel} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set tail [expr {[file isfile $log] ? [join [lrange [split [spice::read_text $log] \n] end-15 end] \n] : $output}]
                lappend failures "spice::run: ngspice exited with status [lindex $code 2] on $deck\n$tail"
            } elseif {[lindex $code 0] ne "NONE"} {
                lappend failures "spice::run: ngspice could not run on $deck: $output"
            }
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return [lmap {deck log} $runs {spice::read_log $log}]
}

proc spice::read_log {log} {
    if {![file isfile $log]} {
        error "spice: no simulator log at $log"
    }
    set text [spice::read_text $log]
    if {[string trim $text] eq ""} {
        error "spice: empty simulator log $log"
    }
    set bad [spice::errors $text]
    if {[llength $bad]} {
        error "spice: errors in $log:\n[join [lrange $bad 0 9] \n]"
    }
    return $text
}

proc spice::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc spice::values {text names} {
    if {![llength $names]} {
        error "spice::values: no names asked for"
    }
    set result [dict create]
    foreach name $names {
        set found 0
        foreach line [split $text \n] {
            if {[regexp -nocase -- "^\\s*\\m[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)" $line -> value]} {
                set found 1
                set last $value
            }
        }
        if {!$found} {
            error "spice::values: no value of $name in the log"
        }
        if {![spice::is_number $last]} {
            error "spice::values: $name is not a number ($last)"
        }
        dict set result $name [expr {double($last)}]
    }
    return $result
}

proc spice::header_at {header temp vdd} {
    foreach {label value} [list temperature $temp supply $vdd] {
        if {![spice::is_number $value]} {
            error "spice::header_at: $label $value is not a number"
        }
    }

    set lines {}
    set temps 0
    set supplies 0
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.temp\s+\S+\s*$} $line]} {
            set line ".temp $temp"
            incr temps
        } elseif {[regexp -nocase {^\s*\.param\s.*\mvdd\s*=} $line]} {
            if {![regsub -nocase {\mvdd\s*=\s*[^\s]+} $line "vdd=$vdd" line]} {
                error "spice::header_at: cannot read the supply line: $line"
            }
            incr supplies
        }
        lappend lines $line
    }

    if {$temps != 1} {
        error "spice::header_at: the header has $temps .temp lines, one expected"
    }
    if {$supplies != 1} {
        error "spice::header_at: the header has $supplies .param vdd= lines, one expected"
    }
    return [join $lines \n]
}

proc spice::conditions {header} {
    set temps {}
    set supplies {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)\s*$} $line -> value]} {
            lappend temps $value
        } elseif {[regexp -nocase {^\s*\.param\s.*\mvdd\s*=\s*([^\s]+)} $line -> value]} {
            lappend supplies $value
        }
    }
    if {[llength $temps] != 1 || [llength $supplies] != 1} {
        error "spice::conditions: the header needs exactly one .temp and one .param vdd= line"
    }
    set temp [lindex $temps 0]
    set vdd [lindex $supplies 0]
    if {![spice::is_number $temp] || ![spice::is_number $vdd]} {
        error "spice::conditions: temperature $temp or supply $vdd is not a number"
    }
    return [dict create temp [expr {double($temp)}] vdd [expr {double($vdd)}]]
}

package require Tcl 8.6

namespace eval icarus {
    namespace export compile run result
}

proc icarus::compile {image sources} {
    foreach source $sources {
        if {![file isfile $source]} {
            error "icarus::compile: no source at $source"
        }
    }
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "icarus::compile: $output"
    }
    if {![file isfile $image]} {
        error "icarus::compile: iverilog wrote no image at $image"
    }
    return $output
}

proc icarus::run {image args} {
    if {![file isfile $image]} {
        error "icarus::run: no image at $image"
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "icarus::run: $output"
    }

    # vvp reports some run-time faults and carries on with exit status 0
    foreach line [split $output \n] {
        if {[regexp {^\s*(VVP ERROR|FATAL|ERROR|Error)\M} $line]} {
            error "icarus::run: $line"
        }
    }
    if {![regexp {\$finish called} $output]} {
        error "icarus::run: the testbench stopped without \$finish"
    }
    return $output
}

# the text after "KIND NAME" on the one line that carries it
proc icarus::field {text kind name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^$kind (\\S+)(\\s.*)?\$" $line -> found value] && $found eq $name} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "icarus::$kind: no $kind $name"
    }
    if {[llength $values] > 1} {
        error "icarus::$kind: $kind $name appears [llength $values] times"
    }
    return [lindex $values 0]
}

# the count of a line "result NAME N", which must appear exactly once
proc icarus::result {text name} {
    set value [icarus::field $text result $name]
    if {![regexp {^[0-9]+$} $value]} {
        error "icarus::result: result $name is not a count: '$value'"
    }
    return [scan $value %d]
}

# the real number of a line "value NAME X", which must appear exactly once
proc icarus::value {text name} {
    set value [icarus::field $text value $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "icarus::value: value $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

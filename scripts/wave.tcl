package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]

namespace eval wave {
    namespace export read cross at
}

# The scale (time, or the swept source of a .dc) is kept under "time".
proc wave::read {file columns} {
    if {![llength $columns]} {
        error "wave::read: no column names given for $file"
    }
    if {"time" in $columns} {
        error "wave::read: time is the scale and cannot name a column"
    }
    if {![file isfile $file]} {
        error "wave::read: no file $file"
    }
    set text [spice::read_text $file]

    set width [expr {2 * [llength $columns]}]
    set scale {}
    set values [lrepeat [llength $columns] {}]
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave::read: row $row of $file has [llength $fields] fields, $width expected"
        }
        foreach field $fields {
            if {![spice::is_number $field]} {
                error "wave::read: row $row of $file holds a non-number ($field)"
            }
        }

        # every vector repeats the scale, and the copies must agree
        set x [expr {double([lindex $fields 0])}]
        for {set i 0} {$i < [llength $columns]} {incr i} {
            set own [expr {double([lindex $fields [expr {2 * $i}]])}]
            if {$own != $x} {
                error "wave::read: row $row of $file has scales that disagree ($x, $own)"
            }
            lset values $i end+1 [expr {double([lindex $fields [expr {2 * $i + 1}]])}]
        }
        if {[llength $scale] && $x < [lindex $scale end]} {
            error "wave::read: the scale of $file runs backwards at row $row"
        }
        lappend scale $x
    }

    if {$row == 0} {
        error "wave::read: $file is empty"
    }
    if {$row < 2} {
        error "wave::read: $file is short ($row row)"
    }

    set wave [dict create time $scale]
    foreach name $columns series $values {
        dict set wave $name $series
    }
    return $wave
}

proc wave::series {wave name} {
    if {![dict exists $wave $name]} {
        error "wave: no signal $name (have [join [dict keys $wave] {, }])"
    }
    if {![dict exists $wave time]} {
        error "wave: no time scale"
    }
    set scale [dict get $wave time]
    set values [dict get $wave $name]
    if {[llength $scale] != [llength $values] || [llength $scale] < 2} {
        error "wave: $name has [llength $values] points against [llength $scale] of time"
    }
    return [list $scale $values]
}

proc wave::cross {wave name level edge {after 0.0}} {
    if {$edge ni {rise fall}} {
        error "wave::cross: edge must be rise or fall, not $edge"
    }
    foreach {label value} [list level $level after $after] {
        if {![spice::is_number $value]} {
            error "wave::cross: $label $value is not a number"
        }
    }
    lassign [wave::series $wave $name] scale values

    set count [llength $scale]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $scale $i]
        if {$t1 < $after} {
            continue
        }
        set t0 [lindex $scale $i-1]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$edge eq "rise"} {
            set through [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set through [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$through} {
            continue
        }
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $after} {
            return $t
        }
    }
    error "wave::cross: $name does not $edge through $level after $after"
}

proc wave::at {wave name t} {
    if {![spice::is_number $t]} {
        error "wave::at: time $t is not a number"
    }
    lassign [wave::series $wave $name] scale values

    if {$t < [lindex $scale 0] || $t > [lindex $scale end]} {
        error "wave::at: $t is outside the record of $name ([lindex $scale 0] to [lindex $scale end])"
    }

    # bisection for the interval holding t
    set low 0
    set high [expr {[llength $scale] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $scale $low]
    set t1 [lindex $scale $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

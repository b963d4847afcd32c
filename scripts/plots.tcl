package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

proc usage {} {
    puts stderr "usage: tclsh scripts/plots.tcl REPLICA_TT REPLICA_SS_COLD COLUMN_TT \[WORK\]"
    puts stderr "  each a bench's run folder, such as build/signoff/flusram/spec/replica/tt"
    puts stderr "  or build/signoff/flusram_column/spec/column/tt, which holds its command.log"
    puts stderr "  WORK: folder for the plot data and gnuplot scripts (default build/plots)"
    exit 2
}

proc read_log {path} {
    if {![file isfile $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# "name = number" figure of a bench log; exactly one line may give it
proc figure {log name path} {
    set found [regexp -all -inline -line "^$name = (\[-+0-9.eE\]+)\\s*$" $log]
    if {[llength $found] != 2} {
        error "$path gives $name [expr {[llength $found] / 2}] times, once expected"
    }
    set value [lindex $found 1]
    if {![spice::is_number $value]} {
        error "$path gives $name as $value"
    }
    return $value
}

# replica bench: RWLR to SAE at each code, and the longest that completes back-to-back reads at ss_cold
proc replica_figures {folder} {
    set path [file join $folder command.log]
    set log [read_log $path]
    set delays {}
    for {set code 0} {$code < 8} {incr code} {
        set delay [figure $log sae${code}_ns $path]
        if {$delay <= 0} {
            error "$path gives RWLR to SAE at code $code as $delay ns"
        }
        lappend delays $delay
    }
    if {![regexp {RWL to SAE within the ([0-9.]+) ns that complete back-to-back reads} $log -> limit]} {
        error "$path does not give the longest RWLR to SAE of a back-to-back read"
    }
    return [dict create delays $delays limit $limit]
}

# column bench: the code, the trip points and the read at the corner from its waveform
proc column_figures {folder} {
    set path [file join $folder command.log]
    set log [read_log $path]
    set code [figure $log trim_code $path]
    set pattern {extracted column at code ([0-9]+): stored 1 ([-0-9.]+) mV, stored 0 ([-0-9.]+) mV, }
    append pattern {trip points ([-0-9.]+) and ([-0-9.]+) mV, sense-enable ([-0-9.]+) ns after RWLR}
    if {![regexp $pattern $log -> read_code margin1 margin0 trip0 trip1 sae_ns]} {
        error "$path does not give the read at the corner"
    }
    if {$read_code != $code} {
        error "$path reads at code $read_code but chose code $code"
    }
    set conditions [spice::conditions [read_log [file join $folder header.spice]]]
    set wave [wave::read [file join $folder measure read$code.dat] {rbl0 rbl1 sae rwl rblr qa qb}]
    return [dict create code $code margin1 $margin1 margin0 $margin0 trip0 $trip0 trip1 $trip1 \
        sae_ns $sae_ns vdd [dict get $conditions vdd] wave $wave]
}

# a folder given in the wrong order would plot one corner under the other's name
proc check_conditions {folder vdd temp} {
    set conditions [spice::conditions [read_log [file join $folder header.spice]]]
    if {abs([dict get $conditions vdd] - $vdd) > 1e-6 || abs([dict get $conditions temp] - $temp) > 1e-6} {
        error "$folder ran at [dict get $conditions vdd] V and [dict get $conditions temp] C,\
            not at $vdd V and $temp C"
    }
}

# a failed plot leaves no picture behind
proc gnuplot {work name script png} {
    set path [file join $work $name.gp]
    write_file $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        file delete -force $png
        error "gnuplot on $path failed: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        file delete -force $png
        error "gnuplot on $path wrote no picture"
    }
}

set style {set terminal pngcairo size 700,450 font "Sans,10" linewidth 1.5 noenhanced
set border lw 0.8
set grid lc rgb "#d8d8d8" lw 0.6
set key top left box opaque Left reverse
}

# trim codes
proc plot_codes {typical slow work png} {
    global style
    set lines {}
    for {set code 0} {$code < 8} {incr code} {
        lappend lines [format "%d %.3f %.3f" $code [lindex [dict get $typical delays] $code] \
            [lindex [dict get $slow delays] $code]]
    }
    set data [file join $work codes.dat]
    write_file $data "[join $lines \n]\n"
    set limit [dict get $slow limit]

    gnuplot $work codes [subst -nocommands {$style
set output "$png"
set xlabel "trim code"
set ylabel "RWLR rising to SAE rising (ns)"
set logscale y
set yrange [2:1000]
set ytics ("2" 2, "5" 5, "10" 10, "20" 20, "50" 50, "100" 100, "200" 200, "500" 500, "1000" 1000)
set xrange [-0.4:7.4]
set xtics 1
set arrow from -0.4,$limit to 7.4,$limit nohead dt 2 lc rgb "#b03030" lw 1.2
set label "dashed: $limit ns, the longest that completes back-to-back reads at ss_cold" at -0.2,680 tc rgb "#b03030"
set key bottom center
set object 1 rectangle from 5.5,2 to 7.4,1000 behind fillcolor rgb "#ececec" fillstyle solid noborder
set label "slower clocks only" at 5.7,3 tc rgb "#606060"
plot "$data" using 1:3 with linespoints pt 7 ps 1.0 lc rgb "#1f4e9a" title "ss_cold (ss, 0.45 V, 0 C)", \\
     "$data" using 1:(\$3*1.25):(sprintf("%.1f", \$3)) with labels tc rgb "#1f4e9a" notitle, \\
     "$data" using 1:2 with linespoints pt 5 ps 1.0 lc rgb "#2a8a3a" title "tt (0.50 V, 27 C)", \\
     "$data" using 1:(\$2/1.3):(sprintf("%.2f", \$2)) with labels tc rgb "#2a8a3a" notitle
}] $png
}

# one read on the extracted column
proc plot_read {read work png} {
    global style
    set vdd [dict get $read vdd]
    set wave [dict get $read wave]
    set half [expr {$vdd / 2.0}]
    set rise [wave::cross $wave rwl $half rise]
    set sae [wave::cross $wave sae $half rise $rise]
    set start [expr {$rise - 5e-9}]
    set stop [expr {$sae + 2.0 * ($sae - $rise)}]

    set lines {}
    foreach t [dict get $wave time] one [dict get $wave rbl1] zero [dict get $wave rbl0] \
            enable [dict get $wave sae] wordline [dict get $wave rwl] {
        if {$t >= $start && $t <= $stop} {
            lappend lines [format "%.4f %.5f %.5f %.5f %.5f" [expr {($t - $rise) * 1e9}] $one $zero $enable $wordline]
        }
    }
    if {[llength $lines] < 20} {
        error "the read record has [llength $lines] points in the plotted window"
    }
    set data [file join $work read.dat]
    write_file $data "[join $lines \n]\n"

    set trip [expr {([dict get $read trip0] + [dict get $read trip1]) / 2e3}]
    set at [expr {($sae - $rise) * 1e9}]
    set right [expr {($stop - $rise) * 1e9}]
    set left [expr {($start - $rise) * 1e9}]
    set code [dict get $read code]
    set top [expr {$vdd * 1.08}]

    gnuplot $work read [subst -nocommands {$style
set output "$png"
set xlabel "time after RWL rising (ns)"
set ylabel "V"
set xrange [$left:$right]
set yrange [-0.05:$top]
set key at graph 0.98, graph 0.88 right top box opaque
set arrow from $left,$trip to $right,$trip nohead dt 2 lc rgb "#b03030" lw 1.2
set label sprintf("sense trip point %.0f mV", $trip*1e3) at $left+0.5,$trip+0.015 tc rgb "#b03030"
set arrow from $at,-0.05 to $at,$top nohead dt 3 lc rgb "#606060" lw 1
set label "SAE at VDD/2, code $code" at $at+0.3,0.03 tc rgb "#606060"
plot "$data" using 1:5 with lines lc rgb "#a0a0a0" title "RWL", \\
     "$data" using 1:2 with lines lc rgb "#1f4e9a" title "RBL, stored 1", \\
     "$data" using 1:3 with lines lc rgb "#2a8a3a" title "RBL, stored 0", \\
     "$data" using 1:4 with lines lc rgb "#d07000" title "SAE"
}] $png
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    usage
}
lassign $argv typical_run slow_run column_run work
if {$work eq ""} {
    set work [file join $root build plots]
}
file mkdir $work

if {[catch {
    set typical [replica_figures $typical_run]
    set slow [replica_figures $slow_run]
    set read [column_figures $column_run]
    check_conditions $typical_run 0.5 27
    check_conditions $slow_run 0.45 0
    check_conditions $column_run 0.5 27

    plot_codes $typical $slow $work [file join $root doc trim_codes.png]
    plot_read $read $work [file join $root doc column_read.png]
} message]} {
    puts stderr "plots: $message"
    exit 1
}
foreach png {trim_codes.png column_read.png} {
    puts "[file join doc $png]: [file size [file join $root doc $png]] bytes"
}

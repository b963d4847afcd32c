# read current of the weakest of 256 cells, against that of the weak stack of the trim search
# usage: tclsh scripts/weak_draws.tcl OUTDIR

source [file join [file dirname [info script]] trim.tcl]

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: weak_draws.tcl OUTDIR"
    exit 2
}
file mkdir $out
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set draws 256
set seed 1

set corners {
    ss_cold ss 0.45 0
    sf_cold sf 0.45 0
    tt      tt 0.50 27
}

set channel [open [file join $out .spiceinit] w]
puts $channel "set num_threads=1"
foreach lib {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi [file join $kit libs.tech ngspice osdi $lib.osdi]"
}
close $channel

proc stack {name w l} {
    set area [format %g [expr {$w * 0.34}]]
    set perimeter [format %g [expr {2 * ($w + 0.34)}]]
    set sizes "w=${w}u l=${l}u ad=${area}p as=${area}p pd=${perimeter}u ps=${perimeter}u"
    return [list "v$name vdd d$name 0" \
        "xq$name s$name vdd 0 0 sg13_lv_nmos $sizes" \
        "xwl$name d$name vdd s$name 0 sg13_lv_nmos $sizes"]
}

proc currents {corner text names} {
    global out
    set deck [file join $out $corner.sp]
    trim::write_file $deck $text
    set log [spice::run $deck]
    return [dict values [spice::values $log $names]]
}

lassign $trim::weak_stack weak_w weak_l
puts [format "%-8s %10s %10s %10s %10s %10s %10s" corner "mean nA" "sd nA" "lowest nA" "nominal nA" "weak nA" "lowest/mean"]
foreach {corner process vdd temp} $corners {
    # each instance of the kit device draws its own mismatch, so one operating point holds every draw
    set lines [list "* $draws read stacks with mismatch, $corner" \
        ".lib $models/cornerMOSlv.lib mos_${process}_mismatch" ".option seed=$seed" ".temp $temp" "vdd vdd 0 $vdd"]
    set names {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        lappend lines {*}[stack $draw 0.3 0.25]
        lappend names i$draw
    }
    lappend lines ".control" "op" {*}[lmap name $names {format {echo "%s = $&i(v%s)"} $name [string range $name 1 end]}] ".endc" ".end"
    set values [currents ${corner}_draws [join $lines \n] $names]

    set lines [list "* nominal and weak read stacks, $corner" ".lib $models/cornerMOSlv.lib mos_$process" \
        ".temp $temp" "vdd vdd 0 $vdd" {*}[stack nominal 0.3 0.25] {*}[stack weak $weak_w $weak_l] \
        ".control" "op" {echo "nominal = $&i(vnominal)"} {echo "weak = $&i(vweak)"} ".endc" ".end"]
    lassign [currents ${corner}_stacks [join $lines \n] {nominal weak}] nominal weak

    set mean [expr {[tcl::mathop::+ {*}$values] / $draws}]
    set sd [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]] / ($draws - 1))}]
    set lowest [tcl::mathfunc::min {*}$values]
    puts [format "%-8s %10.1f %10.1f %10.1f %10.1f %10.1f %10.3f" $corner [expr {$mean * 1e9}] [expr {$sd * 1e9}] \
        [expr {$lowest * 1e9}] [expr {$nominal * 1e9}] [expr {$weak * 1e9}] [expr {$lowest / $mean}]]
}

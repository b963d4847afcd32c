#!/usr/bin/env tclsh
# device facts of sg13_lv at the supply of the macro
# usage: tclsh scripts/devices.tcl OUTDIR
# writes OUTDIR/devices.txt and OUTDIR/devices.png (doc/devices.png is a copy made by make devices)

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: devices.tcl OUTDIR"
    exit 2
}
file mkdir $out
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set corners {
    tt      tt 0.50 27
    ss_cold ss 0.45 0
    ff_hot  ff 0.55 70
}
set lengths {0.13 0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0}

proc spiceinit {dir kit} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    foreach lib {psp103 psp103_nqs r3_cmc mosvar} {
        puts $f "osdi [file join $kit libs.tech ngspice osdi $lib.osdi]"
    }
    close $f
}

proc simulate {dir name text} {
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f $text
    close $f
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read [set f [open [file join $dir $name.log]]]][close $f]
    if {$status || [regexp -line {^(Error|ERROR).*} $log line]} {
        error "ngspice failed on $deck: [expr {$status ? $message : $line}]"
    }
    return $log
}

proc values {log names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no value of $name in the log"
        }
        dict set result $name $value
    }
    return $result
}

spiceinit $out $kit
set table [open [file join $out devices.txt] w]
puts $table "# corner type L_um ion_uA_per_um ioff_nA_per_um vth_V"
puts $table "# vth: gate voltage at 100 nA x W/L, |Vds| = VDD"

# on, off and threshold against length
foreach {corner process vdd temp} $corners {
    foreach l $lengths {
        set deck "* device sweep $corner l=$l
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
vd d 0 $vdd
vg g 0 0
vdp dp 0 $vdd
vgp gp 0 $vdd
xn d g 0 0 sg13_lv_nmos w=1u l=${l}u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp 0 gp dp dp sg13_lv_pmos w=1u l=${l}u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.control
dc vg 0 0.8 2m
let idn = -i(vd)
meas dc ionn find idn at=$vdd
meas dc ioffn find idn at=0
meas dc vthn when idn=[expr {1e-7 / $l}]
echo \"ionn = \$&ionn\"
echo \"ioffn = \$&ioffn\"
echo \"vthn = \$&vthn\"
dc vgp $vdd [expr {$vdd - 0.8}] -2m
let idp = -i(vdp)
meas dc ionp find idp at=0
meas dc ioffp find idp at=$vdd
meas dc vgsp when idp=[expr {1e-7 / $l}]
echo \"ionp = \$&ionp\"
echo \"ioffp = \$&ioffp\"
echo \"vgsp = \$&vgsp\"
.endc
.end"
        set v [values [simulate $out sweep_${corner}_$l $deck] {ionn ioffn vthn ionp ioffp vgsp}]
        dict with v {
            puts $table [format "%s nmos %.2f %.3f %.4g %.3f" $corner $l [expr {$ionn * 1e6}] [expr {$ioffn * 1e9}] $vthn]
            puts $table [format "%s pmos %.2f %.3f %.4g %.3f" $corner $l [expr {$ionp * 1e6}] [expr {$ioffp * 1e9}] [expr {$vdd - $vgsp}]]
        }
    }
}

# kit inverter fanout-of-4 delay and the read stack's current
puts $table "# corner fo4_ns read_stack_uA (two nmos w=0.3u l=0.25u in series, gates and drain at VDD)"
foreach {corner process vdd temp} $corners {
    set deck "* fo4 and read stack $corner
.lib $models/cornerMOSlv.lib mos_$process
.include $stdcells
.temp $temp
vdd vdd 0 $vdd
vin in 0 pulse(0 $vdd 10n 2n 2n 200n 400n)
rin in a 1k
x1 b a vdd 0 sg13g2_inv_1
x2 c b vdd 0 sg13g2_inv_1
x2l1 l1 b vdd 0 sg13g2_inv_1
x2l2 l2 b vdd 0 sg13g2_inv_1
x2l3 l3 b vdd 0 sg13g2_inv_1
x3 d c vdd 0 sg13g2_inv_1
x3l1 m1 c vdd 0 sg13g2_inv_1
x3l2 m2 c vdd 0 sg13g2_inv_1
x3l3 m3 c vdd 0 sg13g2_inv_1
vrd rd 0 $vdd
xs1 rd vdd s 0 sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs2 s vdd 0 0 sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.control
tran 10p 400n
meas tran tfall trig v(b) val=[expr {$vdd / 2}] rise=1 targ v(c) val=[expr {$vdd / 2}] fall=1
meas tran trise trig v(b) val=[expr {$vdd / 2}] fall=1 targ v(c) val=[expr {$vdd / 2}] rise=1
let fo4 = (tfall + trise) / 2
echo \"fo4 = \$&fo4\"
op
let irs = -i(vrd)
echo \"irs = \$&irs\"
.endc
.end"
    set v [values [simulate $out fo4_$corner $deck] {fo4 irs}]
    dict set delay $corner [dict get $v fo4]
    dict set stack $corner [dict get $v irs]
    puts $table [format "%s %.3f %.3f" $corner [expr {[dict get $v fo4] * 1e9}] [expr {[dict get $v irs] * 1e6}]]
}
puts $table [format "# ss_cold over tt: fo4 %.1f times, read stack current %.1f times" \
    [expr {[dict get $delay ss_cold] / [dict get $delay tt]}] \
    [expr {[dict get $stack tt] / [dict get $stack ss_cold]}]]
close $table

# plot
# one curve per corner, type and state
set series {}
foreach corner {tt ss_cold ff_hot} {
    foreach type {nmos pmos} {
        set on [open [file join $out $corner.$type.dat] w]
        foreach line [split [read [set f [open [file join $out devices.txt]]]][close $f] \n] {
            if {[lindex $line 0] eq $corner && [lindex $line 1] eq $type} {
                puts $on "[lindex $line 2] [expr {[lindex $line 3] * 1e-6}] [expr {[lindex $line 4] * 1e-9}]"
            }
        }
        close $on
        lappend series "'[file join $out $corner.$type.dat]' using 1:2 with linespoints title '$type on $corner'"
        lappend series "'[file join $out $corner.$type.dat]' using 1:3 with linespoints dashtype 2 title '$type off $corner'"
    }
}
set plot [open [file join $out devices.gp] w]
puts $plot "set terminal png size 760,460 font ',10' noenhanced
set output '[file join $out devices.png]'
set logscale y
set format y '%.0e'
set yrange \[1e-15:1e-4\]
set xlabel 'L (um)'
set ylabel 'drain current per um of width (A/um)'
set key outside right
set grid
set title 'sg13_lv, |Vgs| = |Vds| = VDD (on), Vgs = 0 (off); schematic, scripts/devices.tcl'
plot [join $series {, }]"
close $plot
exec gnuplot [file join $out devices.gp]
puts "wrote [file join $out devices.txt] and [file join $out devices.png]"

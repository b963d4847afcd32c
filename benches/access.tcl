# clock to data output at half supply into 5 fF, at the code that the trim search chose
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts macro.tcl]

set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set header [spice::read_text $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)

if {[catch {trim::search $header $netlist [file join $dir search]} search]} {
    puts stderr $search
    exit 1
}
set code [dict get $search code]
puts "trim search: code $code"

# every output bit changes on the last read, half of them each way
set operations {{write 0 0x5555} {write 1 0xaaaa} {read 0} {read 1}}
set last [macro::edge_time 3]
set half [expr {$vdd / 2}]
set measures {}
for {set bit 0} {$bit < 16} {incr bit} {
    set edge [expr {$bit % 2 ? "rise" : "fall"}]
    lappend measures "meas tran t$bit trig v(clk) val=$half rise=4 targ v(q$bit) val=$half $edge=1 td=[format %.4e $last]" \
        "echo \"t$bit = \$&t$bit\""
}
set stop [expr {[macro::edge_time 4] + 20e-9}]
set control [list ".control" "save v(clk) [join [macro::outputs]]" "tran [format %.4g $macro::step] [format %.4e $stop]" {*}$measures ".endc"]
set deck [file join $dir access.sp]
set channel [open $deck w]
puts $channel [macro::deck $header $netlist $operations $code $corner $vdd $control]
close $channel

if {[catch {spice::run $deck} log]} {
    puts stderr $log
    exit 1
}
set names {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend names t$bit
}
set values [spice::values $log $names]
set slowest [tcl::mathfunc::max {*}[dict values $values]]
puts "tacc_ns = [format %.3f [expr {$slowest * 1e9}]]"
puts "trim_code = $code"

# control RTL inside the model, in Icarus: seeded traffic against a reference memory, and the reset test
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts icarus.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic-bench]
}
file mkdir $dir

set design [list [file join $root rtl flusram_ctrl.sv] [file join $root model flusram.sv]]

# ss_cold runs with its own hold time and codes 0 to 5 only, since 6 and 7 serve slower clocks there
set runs {
    traffic_tt traffic {+seed=1 +cycles=4000}
    traffic_ss_cold traffic {+flusram_corner=ss_cold +seed=2 +cycles=1000 +hold=200 +last_code=5}
    reset reset {}
}

set failures 0
set unknown_outputs 0
if {[catch {
    foreach bench {traffic reset} {
        icarus::compile [file join $dir $bench.vvp] [list {*}$design [file join $root benches logic_$bench.sv]]
    }
    foreach {name bench plusargs} $runs {
        set text [icarus::run [file join $dir $bench.vvp] {*}$plusargs]
        set channel [open [file join $dir $name.log] w]
        puts -nonewline $channel $text
        close $channel

        foreach line [split $text \n] {
            if {[string match "logic_*" $line] || ($bench eq "traffic" && [string match "flusram model*" $line])} {
                puts $line
            }
        }
        incr failures [icarus::result $text failures]
        if {$bench eq "reset"} {
            incr unknown_outputs [icarus::result $text unknown_outputs]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"

package require Tcl 8.6
package require tcltest 2.5

# keep scratch files out of the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flusram-tests-[pid]]
file mkdir $scratch
set report [file join $scratch report.txt]

tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -outfile $report {*}$argv
tcltest::runAllTests
set channel [open $report]
set text [read $channel]
close $channel
file delete -force $scratch
puts -nonewline $text

# the suite's own totals; a run that printed none failed
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tests: no totals were printed"
    exit 1
}
puts "tests: $total run, $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $total == 0}]

package require Tcl 8.6
package require tcltest 2.5

# keep scratch files out of the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flusram-tests-[pid]]
file mkdir $scratch

tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch {*}$argv
set failed [tcltest::runAllTests]
file delete -force $scratch
exit $failed

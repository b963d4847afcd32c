source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  foreach check {max min} name {setup hold} {
    set slack [expr {[sta::worst_slack_scene $corner $check] * 1e9}]
    puts [format "%s_%s_ns = %.4f" $corner $name $slack]
    report_checks -path_delay $check -scenes $corner -sort_by_slack -format full_clock_expanded
  }
}

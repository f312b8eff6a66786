# final timing of the routed block, run by flow.tcl through the stock flow's run target
read_db $::env(RESULTS_DIR)/6_final.odb

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set ::clock_tree_built 1
read_sdc $::env(CAL_FSM_SDC)

set report $::env(REPORTS_DIR)/cal_fsm_timing.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -digits 3 -format full_clock_expanded >> $report
  }
}

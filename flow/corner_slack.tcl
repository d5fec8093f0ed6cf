# ----------------------------------------------------------------------------
# corner_slack.tcl  worst slacks of the routed controller, one corner
# ----------------------------------------------------------------------------

# Design and parasitics
foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db   $::env(FINAL_ODB)
read_sdc  $::env(CONSTRAINTS)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# Worst path of every group
report_checks -path_delay max -format end -digits 4
report_checks -path_delay min -format end -digits 4

# Slack of each corner and antenna check on the routed sequencer, run by the flow's "run" target
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation -report_unannotated

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
  foreach {check min_max} {setup -max hold -min} {
    puts [format "slack %s %s %.4f" $corner $check [worst_slack -corner $corner $min_max]]
  }
}

check_antennas

# worst slack of the routed block at each corner of the flow, run by
# openroad inside the flow's environment
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  puts "slack $corner setup [format %.4f [worst_slack -max -corner $corner]]"
  puts "slack $corner hold [format %.4f [worst_slack -min -corner $corner]]"
}

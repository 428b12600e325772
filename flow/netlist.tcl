# transistor netlist of the routed block, run by openroad inside the flow's
# environment; the kit's CDL gives each standard cell's pin order
read_db $::env(RESULTS_DIR)/6_final.odb
write_cdl -masters $::env(CDL_FILE) $::env(RESULTS_DIR)/6_final.cdl

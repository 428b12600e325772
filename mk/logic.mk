LOGIC_WORK := build/logic-work
FLOW_WORK := build/flow

.PHONY: logic flow flow-reports logic-netlist

# cal_sar's self-checking bench and reset test in Icarus
logic:
	tclsh tb/logic/run.tcl $(LOGIC_WORK)

# cal_sar through Yosys and the stock OpenROAD flow at the slow and fast corners
flow:
	tclsh flow/flow.tcl $(FLOW_WORK)

# the figures of the last make flow, from its reports
flow-reports:
	tclsh flow/flow.tcl -reports $(FLOW_WORK)

# the routed cal_sar as the kit's transistors, for the benches that need the
# logic's own current: the flow, its CDL, and that CDL with the kit's cells
# as ngspice subcircuits
LOGIC_NETLIST := build/logic/cal_sar.spice
logic-netlist: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/cal_sar.sv rtl/clock_gate.sv $(wildcard flow/*) scripts/cdl_spice.tcl
	tclsh flow/flow.tcl $(FLOW_WORK)
	tclsh flow/flow.tcl -netlist $(FLOW_WORK)
	mkdir -p $(dir $@)
	tclsh scripts/cdl_spice.tcl $(FLOW_WORK)/results/ihp-sg13g2/cal_sar/base/6_final.cdl \
	    $(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl cal_sar $@

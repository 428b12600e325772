LOGIC_WORK := build/logic-work
FLOW_WORK := build/flow

.PHONY: logic flow flow-reports

# cal_sar's self-checking bench and reset test in Icarus
logic:
	tclsh tb/logic/run.tcl $(LOGIC_WORK)

# cal_sar through Yosys and the stock OpenROAD flow at the slow and fast corners
flow:
	tclsh flow/flow.tcl $(FLOW_WORK)

# the figures of the last make flow, from its reports
flow-reports:
	tclsh flow/flow.tcl -reports $(FLOW_WORK)

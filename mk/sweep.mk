# calibration over every offset in +/-15 mV, 0.1 mV apart, through the model
# fitted at CORNER from every block's extraction, outside CI; the table is
# recorded in doc/records. SWEEP_JOBS points run at once
SWEEP_JOBS ?= 4
SWEEP_DIR = build/cal-sweep/$(CORNER)
SWEEP_RUN = $(SWEEP_DIR)/spec/sweep/$(CORNER)
.PHONY: cal-sweep

cal-sweep: clean-tree check-corner all layout
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR) doc/records
	start=$$(date +%s); \
	SWEEP_JOBS=$(SWEEP_JOBS) signoff sim tb/calsweep/sweep.toml sweep --corner $(CORNER) --out $(SWEEP_DIR) \
	    || exit 1; \
	end=$$(date +%s); \
	{ tclsh scripts/netlist_of.tcl $(SWEEP_RUN)/cells.spice && \
	  echo "wall time $$((end - start)) s, $(SWEEP_JOBS) points at once" && \
	  cat $(SWEEP_RUN)/sweep.txt; } > $(SWEEP_DIR)/table.txt || exit 1
	cat $(SWEEP_DIR)/table.txt
	$(call RECORD,model fitted from every block extracted,$(SWEEP_DIR)/table.txt,cal_sweep_$(CORNER).txt)

# the calibration on transistors with -14 and +14 mV placed in series with
# S_cp, at CORNER, outside CI; the netlist with the offset source is typed out
# from spice/sibling_ota.spice here, and the figures are left in
# build/cal-wide/CORNER
CAL_WIDE_DIR := build/cal-wide
.PHONY: cal-wide

cal-wide: check-corner all layout
	mkdir -p $(CAL_WIDE_DIR)
	sed 's/^xscp vcm inp /vvos vcm_vos vcm {vos}\nxscp vcm_vos inp /' spice/sibling_ota.spice \
	    > $(CAL_WIDE_DIR)/sibling_ota_vos.spice
	grep -q '^xscp vcm_vos inp ' $(CAL_WIDE_DIR)/sibling_ota_vos.spice \
	    || { echo "error: no S_cp line from vcm to inp in spice/sibling_ota.spice" >&2; exit 1; }
	rm -rf $(CAL_WIDE_DIR)/$(CORNER)
	for vos in -0.014 0.014; do \
	    signoff sim tb/calwide/wide.toml calwide --corner $(CORNER) --at vos=$$vos \
	        --out $(CAL_WIDE_DIR)/$(CORNER)/vos$$vos || exit 1; \
	done

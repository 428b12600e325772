# calibration over every offset in +/-15 mV, 0.1 mV apart, through the model
# fitted at CORNER, outside CI; the table is left in build/cal-sweep/CORNER
.PHONY: cal-sweep

cal-sweep: check-corner all layout
	signoff sim tb/calsweep/sweep.toml sweep --corner $(CORNER) --out build/cal-sweep/$(CORNER)
	cat build/cal-sweep/$(CORNER)/spec/sweep/$(CORNER)/sweep.txt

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

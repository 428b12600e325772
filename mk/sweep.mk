# calibration over every offset in +/-15 mV, 0.1 mV apart, through the model
# fitted at CORNER, outside CI; the table is left in build/cal-sweep/CORNER
.PHONY: cal-sweep

cal-sweep: check-corner all layout
	signoff sim tb/calsweep/sweep.toml sweep --corner $(CORNER) --out build/cal-sweep/$(CORNER)
	cat build/cal-sweep/$(CORNER)/spec/sweep/$(CORNER)/sweep.txt

CONFIG := signoff/sibling_ota.toml
POWERDOWN_CONFIG := signoff/sibling_ota_powerdown.toml
CORNERS := tt ss ff
CORNER ?= tt
SEEDS ?= 10
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))

# tools and kit, from the environment or the machine's own folders
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

# without the kit, xschem fails deep in its rc file with a Tcl error, so every
# goal that is not known to run without it stops here
KITLESS_GOALS := unit logic flow flow-reports logic-netlist cosim datasheet clean clean-tree \
    check-corner check-pd check-seeds
ifneq ($(filter-out $(KITLESS_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/.),)
$(error no ihp-sg13g2 kit in $(PDK_ROOT)/ihp-sg13g2; set PDK_ROOT to the folder that holds it)
endif
endif

.PHONY: all netlist layout layout-png rules pex sim records datasheet cal-mc crossings rppd-split latch-mc test unit signoff clean check-corner check-pd check-seeds cosim-check clean-tree
all: netlist cosim

include mk/cosim.mk
include mk/logic.mk
include mk/model.mk
include mk/sweep.mk

xschem/trim_dac.sch: xschem/trim_dac.tcl
	tclsh $<

netlist: xschem/trim_dac.sch
	tclsh scripts/netlist.tcl $(CELLS)

# every drawn block by one Magic script of its own, each in a folder of its
# own under build/layout, since a block loads any .mag left beside it; the GDS
# lands in build/layout. ota_core is drawn from its three leaf netlists and
# compared with their concatenation.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := ota_stage1 ota_stage2 trim_dac
LEAVES := feedback_network input_switch bias_mirror sampling_latch level_up level_down
DRAWN := ota_core $(filter $(LEAVES),$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUT_GDS) build/layout/ota_core.spice

build/layout/ota_core.spice: netlist spice/ota_core.spice
	mkdir -p build/layout
	cat $(CORE_LEAVES:%=build/xschem/%.spice) spice/ota_core.spice > $@

build/layout/%.gds: netlist layout/%.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/$*.tcl) \
	    </dev/null >magic.log 2>&1 || { tail -n 30 magic.log >&2; exit 1; }
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# the two rules of the kit that its deck leaves to the project, LU.b and the
# space beside wide metal, measured on every drawn block (rows of the rules bench)
rules: layout
	$(PYTHON_EXE) tools/layout_rules.py $(foreach cell,$(DRAWN),build/layout/$(cell).gds $(cell))

# the pictures of the drawn core and of the drawn leaves on one sheet, in the
# README and the datasheet, committed
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota_core.gds $(LYP) doc/ota_core.png
	$(PYTHON_EXE) scripts/layout_sheet.py $(LYP) doc/leaves.png $(LEAVES:%=build/layout/%.gds)

# extraction of every drawn block into build/extracted, then the core's node
# capacitances against their budgets, each block's own row on its extraction
# beside its schematic, and the core's open-loop figures in the macro
pex: layout cosim
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	tclsh scripts/pex_compare.tcl

# one bench at one corner, with vdd and temp moved when given
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2;; esac

check-pd:
	@case "$(PD)" in ''|0|1) ;; \
	  *) echo "error: PD=$(PD) must be 0 or 1" >&2; exit 2;; esac

# PD=1 runs the wake bench: calibration, power-down after done, then the wake
sim: check-corner check-pd all layout
	tclsh scripts/sim.tcl $(if $(filter 1,$(PD)),$(POWERDOWN_CONFIG) $(CORNER) build/sim -pd,$(CONFIG) $(CORNER) build/sim) $(AT)

check-seeds:
	@case "$(SEEDS)" in ''|*[!0-9]*|0) \
	  echo "error: SEEDS=$(SEEDS) must be a whole number of at least 1" >&2; exit 2;; esac

cal-mc: clean-tree check-corner check-seeds all
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --samples $(SEEDS) $(AT) --out build/cal-mc
	mkdir -p doc/records
	tclsh scripts/cal_table.tcl build/cal-mc > build/cal-mc/table.txt; status=$$?; \
	    cat build/cal-mc/table.txt; \
	    $(call RECORD,$(SEEDS) seeds,build/cal-mc/table.txt,cal_mc_$(CORNER).txt); exit $$status

# the latch's own offset bench on its extraction at tt over 20 mismatch seeds,
# outside CI; the datasheet reads the record
LATCH_MC_DIR := build/latch-mc

latch-mc: clean-tree layout
	rm -rf $(LATCH_MC_DIR)
	mkdir -p $(LATCH_MC_DIR) doc/records
	signoff sim signoff/sampling_latch.toml latch --corner tt --samples 20 -j 2 --out $(LATCH_MC_DIR)/run
	tclsh scripts/latch_table.tcl $(LATCH_MC_DIR)/run > $(LATCH_MC_DIR)/table.txt
	cat $(LATCH_MC_DIR)/table.txt
	$(call RECORD,20 seeds at tt,$(LATCH_MC_DIR)/table.txt,latch_mc_tt.txt)

# the block benches at the crossings of tb/crossings.toml, outside CI, on the
# extracted blocks
CROSSINGS := ss_hot ff_low ff_cold ss_bcs ff_wcs
CROSSING_BENCHES := openloop loop noise inputrange trim thd latch shifters
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(addprefix $(corner).,$(CROSSING_BENCHES))) ss_wide.shifters
CROSSING_JOBS ?= 6

# a record for the datasheet: the output, under a line that names the run's
# commit; the targets that write one refuse a tree with uncommitted changes,
# since a record must name a tree that can be checked out again
RECORD = { echo "\# make $@ at $$(git rev-parse --short HEAD) on $$(date -u +%F), $(1)"; cat $(2); } > doc/records/$(3)

clean-tree:
	@if [ -n "$$(git status --porcelain -- . ':!doc/records')" ]; then \
	    echo "error: make $(MAKECMDGOALS) writes a record and needs a committed tree; git status shows changes" >&2; \
	    git status --short -- . ':!doc/records' >&2; exit 2; fi

crossings: clean-tree layout
	mkdir -p build doc/records
	tclsh scripts/sims.tcl $(CROSSING_JOBS) tb/crossings.toml build/crossings $(CROSSING_RUNS) \
	    > build/crossings.txt; status=$$?; cat build/crossings.txt; \
	    $(call RECORD,every block extracted,build/crossings.txt,crossings.txt); exit $$status

# the loop and THD benches at tt with each rppd body's capacitance moved onto
# its resistor's ends, beside the plain extraction, outside CI
RPPD_CELLS := feedback_network ota_core bias_mirror sampling_latch
RPPD_DIR := build/rppd-split

rppd-split: clean-tree layout
	rm -rf $(RPPD_DIR)
	mkdir -p $(RPPD_DIR)/plain $(RPPD_DIR)/split doc/records
	for cell in $(RPPD_CELLS); do \
	    signoff extract signoff/$$cell.toml $$cell >&2 || exit 1; \
	    cp build/extracted/$$cell.spice $(RPPD_DIR)/plain/ || exit 1; \
	    magic=build/signoff/$$cell.extract.$$cell/cells/$$cell; \
	    tclsh scripts/rppd_split.tcl build/extracted/$$cell.spice $$magic/flat.ext $$magic/flat.spice \
	        $(RPPD_DIR)/split/$$cell.spice || exit 1; \
	done > $(RPPD_DIR)/split.log
	for netlists in plain split; do \
	    signoff sim tb/rppd/rppd.toml loop thd -D netlists=$$netlists --corner tt -j 2 \
	        --out $(RPPD_DIR)/run/$$netlists || exit 1; \
	done
	tclsh scripts/rppd_table.tcl $(RPPD_DIR) > $(RPPD_DIR)/table.txt
	cat $(RPPD_DIR)/table.txt
	$(call RECORD,tt with every block extracted,$(RPPD_DIR)/table.txt,rppd_split.txt)

# device-level records on the schematic (operating point, noise shares) at
# the three corners, outside CI
RECORD_RUNS := $(foreach corner,$(CORNERS),$(corner).operating_point $(corner).noise_shares)

records: clean-tree layout
	mkdir -p build doc/records
	tclsh scripts/sims.tcl 6 tb/records.toml build/records --schematic $(RECORD_RUNS) \
	    > build/records.txt; status=$$?; cat build/records.txt; \
	    $(call RECORD,schematic,build/records.txt,device.txt); exit $$status

# the datasheet from the last make signoff and the records in doc/records
datasheet:
	tclsh doc/datasheet.tcl build/signoff/sibling_ota doc

unit:
	tclsh tests/run.tcl

# cal_sar_io alone against a behavioural loop, for logic changes; prints, judges nothing
cosim-check: cosim
	signoff sim tests/cases/cal_sar_cosim.toml cosim --corner $(CORNER)
	signoff sim tests/cases/cal_sar_cosim.toml cosim_pd --corner $(CORNER)

signoff: all layout logic-netlist
	tclsh scripts/signoff_all.tcl

test: all unit signoff

clean:
	rm -rf build

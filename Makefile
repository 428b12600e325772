CONFIG := signoff/sibling_ota.toml
CORNERS := tt ss ff
CORNER ?= tt
SEEDS ?= 10
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))

.PHONY: all netlist sim cal-mc test unit signoff clean check-corner check-seeds cosim-check
all: netlist cosim

include mk/cosim.mk

xschem/trim_dac.sch: xschem/trim_dac.tcl
	tclsh $<

netlist: xschem/trim_dac.sch
	tclsh scripts/netlist.tcl $(CELLS)

# one bench at one corner, with vdd and temp moved when given
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2;; esac

sim: check-corner all
	signoff sim $(CONFIG) macro --corner $(CORNER) $(AT)

check-seeds:
	@case "$(SEEDS)" in ''|*[!0-9]*|0) \
	  echo "error: SEEDS=$(SEEDS) must be a whole number of at least 1" >&2; exit 2;; esac

cal-mc: check-corner check-seeds all
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --samples $(SEEDS) $(AT) --out build/cal-mc
	tclsh scripts/cal_table.tcl build/cal-mc

unit:
	tclsh tests/run.tcl

# cal_sar_io alone against a behavioural loop, for logic changes; prints, judges nothing
cosim-check: cosim
	signoff sim tests/cases/cal_sar_cosim.toml cosim --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff

clean:
	rm -rf build

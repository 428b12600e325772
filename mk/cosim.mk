COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/cal_sar_cosim.so
COSIM_RTL := rtl/cal_sar_cosim.sv rtl/cal_sar.sv rtl/clock_gate.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its output after the first source that ends in .v, so the
# wrapper is linked in under that name. compiler flags from the environment
# and the make command line are dropped, so that no -march=native reaches g++.
# ngspice exits 0 even when vlnggen fails, so the library itself is checked.
# verilator fires no edge on a value held from time zero unless told to, and a
# reset held low from the start would then wait for the first clock edge.
$(COSIM_LIB): $(COSIM_RTL) mk/cosim.mk
	rm -rf $(COSIM_DIR)/work $@
	mkdir -p $(COSIM_DIR)/work
	ln -s $(abspath rtl/cal_sar_cosim.sv) $(COSIM_DIR)/work/cal_sar_cosim.v
	cd $(COSIM_DIR)/work && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	    -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
	    ngspice $(VLNGGEN) cal_sar_cosim.v $(abspath rtl/cal_sar.sv) $(abspath rtl/clock_gate.sv) \
	    -- --top-module cal_sar_cosim --x-initial-edge -Wall </dev/null >vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log >&2; exit 1; }
	if grep -q -e '-march=native' $(COSIM_DIR)/work/vlnggen.log; then \
	    echo "error: -march=native reached the compiler, see $(COSIM_DIR)/work/vlnggen.log" >&2; exit 1; fi
	if [ ! -s $(COSIM_DIR)/work/cal_sar_cosim.so ]; then \
	    tail -n 30 $(COSIM_DIR)/work/vlnggen.log >&2; \
	    echo "error: vlnggen produced no $(COSIM_DIR)/work/cal_sar_cosim.so" >&2; exit 1; fi
	mv $(COSIM_DIR)/work/cal_sar_cosim.so $@

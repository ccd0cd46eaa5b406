PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/cocara.toml

.PHONY: all netlist rtl sim test signoff clean

all: netlist rtl

# LEAF NETLISTS
# xschem runs one at a time; parallel starts can exit 1 with no netlist
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

build/netlist:
	mkdir -p $@

.NOTPARALLEL: netlist

clean:
	rm -rf build

# LOGIC FOR THE COSIMULATION
# The channel runs the logic in process through Verilator. vlnggen names its
# library after a .v file, so it is renamed from the hidden .so it writes here.
rtl: build/rtl/cal_fsm_cosim.so

build/rtl/cal_fsm_cosim.so: rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cp $^ build/rtl/verilator/
	cd build/rtl/verilator && ngspice vlnggen -- -Wall --top-module cal_fsm_cosim cal_fsm.sv cal_fsm_cosim.sv >vlnggen.log 2>&1
	test -f build/rtl/verilator/.so || { tail -20 build/rtl/verilator/vlnggen.log; exit 1; }
	mv build/rtl/verilator/.so $@

# SHAPER NETLIST
# The shaper is a listed cell, so its SPICE levels are read as one file.
netlist: build/netlist/shaper.spice

build/netlist/shaper.spice: spice/capsim.sp spice/gain.sp spice/shaper.sp | build/netlist
	cat $^ >$@

# TESTS
PYTHON_TEST ?= /usr/bin/python3

test: netlist rtl
	$(PYTHON_TEST) -m pytest -q tests

# MAIN BENCH AT TYPICAL
sim: netlist rtl
	signoff sim $(CONFIG) main --corner tt --at cdet=5p
	$(PYTHON_TEST) tools/plot_main.py build/signoff/cocara.sim.main/spec/main/tt_cdet_5p/main.dat doc/main_tt.png

# REAL-NUMBER MODEL
.PHONY: model
model: build/model/cocara_channel.vvp

build/model/cocara_channel.vvp: model/cocara_channel.sv model/cocara_channel_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ -s cocara_channel_tb $^

# CROSSING CORNERS
# A scratch configuration of the crossing corners, never a sign-off.
CROSSING_BENCHES ?= csa stab ota replica step main
.PHONY: crossings
crossings: netlist rtl
	$(PYTHON_TEST) tools/crossings.py --out build/crossings.toml
	signoff sim build/crossings.toml $(CROSSING_BENCHES) --out build/signoff/crossings-scratch

# TIMESAR build

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
RTL := rtl/timesar_ctrl.sv rtl/timesar_cosim.sv
COSIM := build/cosim/timesar_cosim.so
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY_TYP := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
NETLIST := build/synth/timesar_ctrl.v
ACTIVITY := build/synth/active.vcd build/synth/powerdown.vcd

.PHONY: all venv cosim synth lint test conv check signoff clean

all: venv cosim synth

# Python for the measurements and the model
venv: $(VENV)/done

$(VENV)/done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy pytest
	touch $@

# Controller for d_cosim
# vlnggen names its library after the first .v argument, so the result is renamed.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- -Wall --top-module timesar_cosim \
	  $(abspath rtl/timesar_cosim.sv) $(abspath rtl/timesar_ctrl.sv) > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	mv build/cosim/.so $@
	@echo "built $@"

# Controller netlist and its activity for OpenSTA power
synth: $(NETLIST) $(ACTIVITY)

$(NETLIST): rtl/timesar_ctrl.sv flow/synth.tcl
	mkdir -p build/synth
	LIBERTY=$(LIBERTY_TYP) NETLIST=$@ yosys -q -l build/synth/synth.log -c flow/synth.tcl
	@grep -A3 "Chip area" build/synth/synth.log | head -2

build/synth/activity.vvp: $(NETLIST) flow/activity_tb.sv
	iverilog -g2012 -o $@ flow/activity_tb.sv $(NETLIST) \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> build/synth/iverilog.log

build/synth/active.vcd: build/synth/activity.vvp
	vvp -n $< +vcd=$@

build/synth/powerdown.vcd: build/synth/activity.vvp
	vvp -n $< +vcd=$@ +powerdown

lint:
	verilator --lint-only -Wall --top-module timesar_cosim $(RTL)

# Controller reset test in Icarus
.PHONY: rtl-test
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_pulses.vvp tests/rtl/reset_pulses_tb.sv rtl/timesar_ctrl.sv
	vvp -n build/rtl/reset_pulses.vvp | tee build/rtl/reset_pulses.log
	grep -q '^reset_pulses: pass,' build/rtl/reset_pulses.log

# Measurement tests
test: venv rtl-test
	python -m pytest -q tests

# Typical conversion of DC points and a short sine, with every code
conv: all
	signoff sim signoff/timesar.toml conv --corner tt --samples 0
	python -m analysis.conv_post --codes build/signoff/timesar.sim.conv/spec/conv/tt

# Everything that CI runs
check: all test signoff

# The drawn array first, because it takes seconds
CONFIGS := signoff/cap_array.toml signoff/timesar.toml

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Block benches at corners that cross supply, temperature and passives, outside CI
.PHONY: crossed
crossed: all
	signoff run corners/crossed.toml

clean:
	rm -rf build

# Drawn capacitor array and its picture
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
.PHONY: layout layout-png
all: layout
layout: build/gds/cap_array.gds

build/gds/cap_array.gds: layout/cap_array.py
	$(LAYOUT_PYTHON) layout/cap_array.py --gds $@

layout-png: layout/cap_array.py
	$(LAYOUT_PYTHON) layout/cap_array.py --gds build/gds/cap_array.gds --png doc/cap_array.png

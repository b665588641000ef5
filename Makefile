# TIMESAR build

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# One thread a run: NumPy's OpenBLAS would otherwise take every core beside the
# sign-off's parallel simulations.
export OPENBLAS_NUM_THREADS := 1

RTL := rtl/timesar_ctrl.sv rtl/timesar_cosim.sv
COSIM := build/cosim/timesar_cosim.so
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ROUTED := build/flow/results/ihp-sg13g2/timesar_ctrl/base
NETLIST := $(ROUTED)/6_final.v
ACTIVITY := build/activity/active.vcd build/activity/powerdown.vcd
ORFS := $(MAKE) --no-print-directory -C build/flow -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow NUM_CORES=2

.PHONY: all venv cosim flow activity lint test conv check signoff clean

all: venv cosim flow activity

# Python for the measurements and the model
venv: $(VENV)/done

$(VENV)/done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy pytest
	touch $@

# Controller for d_cosim
# vlnggen names its library after the first .v argument, so the result is renamed.
# Verilator starts every flop at 0 and gives the asynchronous resets no edge, so
# without --x-initial-edge the controller would leave its reset state unapplied
# (CMPD low, bit 9 clear) until its first clock edge.
cosim: $(COSIM)

$(COSIM): $(RTL) Makefile
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- -Wall --x-initial-edge --top-module timesar_cosim \
	  $(abspath rtl/timesar_cosim.sv) $(abspath rtl/timesar_ctrl.sv) > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	mv build/cosim/.so $@
	@echo "built $@"

# Controller placed and routed by the stock ORFS flow
# ORFS does not see changes to its configuration, so every run starts afresh.
flow: $(NETLIST)

$(NETLIST): rtl/timesar_ctrl.sv flow/config.mk flow/timesar_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
	rm -rf build/flow && mkdir -p build/flow
	$(ORFS) finish > build/flow/flow.log 2>&1 || (tail -40 build/flow/flow.log; exit 1)
	@echo "routed $@"

# Activity of the routed controller for OpenSTA power
activity: $(ACTIVITY)

build/activity/activity.vvp: $(NETLIST) flow/activity_tb.sv
	mkdir -p build/activity
	iverilog -g2012 -o $@ flow/activity_tb.sv $(NETLIST) \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> build/activity/iverilog.log \
	  || (cat build/activity/iverilog.log; exit 1)

build/activity/active.vcd: build/activity/activity.vvp
	vvp -n $< +vcd=$@

build/activity/powerdown.vcd: build/activity/activity.vvp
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

# Datasheet plots from the last sign-off run
# matplotlib serves only these plots, so it is installed here and not for CI.
.PHONY: plots
plots: venv
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check matplotlib
	$(VENV)/bin/python -m analysis.datasheet_plots build/signoff/timesar/spec --out doc

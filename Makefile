# TIMESAR build

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# One thread a run: NumPy's OpenBLAS would otherwise take every core beside the
# sign-off's parallel simulations.
export OPENBLAS_NUM_THREADS := 1

RTL := rtl/timesar_ctrl.sv rtl/timesar_cosim.sv
DUAL_RTL := rtl/timesar_ctrl.sv rtl/timesar_dual_ctrl.sv rtl/timesar_dual_cosim.sv
COSIM := build/cosim/timesar_cosim.so
DUAL_COSIM := build/cosim/timesar_dual_cosim.so
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
NETLIST := build/flow/results/ihp-sg13g2/timesar_ctrl/base/6_final.v
DUAL_NETLIST := build/flow_dual/results/ihp-sg13g2/timesar_dual_ctrl/base/6_final.v
FLOW_SETUP := flow/config.mk flow/timesar_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
ACTIVITY := build/activity/active.vcd build/activity/powerdown.vcd \
  build/activity/dual_active.vcd build/activity/dual_powerdown.vcd

# ORFS in the folder build/$(1) with the configuration flow/$(2)
# Its own steps run one at a time, because its synthesis rule has two targets
# that make -j could build twice at once.
ORFS = $(MAKE) --no-print-directory -j1 -C build/$(1) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/flow/$(2) WORK_HOME=$(CURDIR)/build/$(1) NUM_CORES=2 finish \
  > build/$(1)/flow.log 2>&1 || (tail -40 build/$(1)/flow.log; exit 1)

# Gate-level activity bench of $(1) channels on the routed netlist
ACTIVITY_BENCH = mkdir -p build/activity && \
  iverilog -g2012 -Pactivity_tb.CHANNELS=$(1) -o $@ flow/activity_tb.sv $< $(STDCELL_MODELS) \
  2> $(basename $@).log || (cat $(basename $@).log; exit 1)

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
cosim: $(COSIM) $(DUAL_COSIM)

$(COSIM): $(RTL) Makefile
	rm -rf build/cosim/single $@ && mkdir -p build/cosim/single
	cd build/cosim/single && ngspice -b vlnggen -- -Wall --x-initial-edge --top-module timesar_cosim \
	  $(abspath rtl/timesar_cosim.sv) $(abspath rtl/timesar_ctrl.sv) > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	mv build/cosim/single/.so $@
	@echo "built $@"

$(DUAL_COSIM): $(DUAL_RTL) Makefile
	rm -rf build/cosim/dual $@ && mkdir -p build/cosim/dual
	cd build/cosim/dual && ngspice -b vlnggen -- -Wall --x-initial-edge --top-module timesar_dual_cosim \
	  $(abspath rtl/timesar_dual_cosim.sv) $(abspath rtl/timesar_dual_ctrl.sv) $(abspath rtl/timesar_ctrl.sv) \
	  > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	mv build/cosim/dual/.so $@
	@echo "built $@"

# Single and dual controllers placed and routed by the stock ORFS flow
# ORFS does not see changes to its configuration, so every run starts afresh.
flow: $(NETLIST) $(DUAL_NETLIST)

$(NETLIST): rtl/timesar_ctrl.sv $(FLOW_SETUP)
	rm -rf build/flow && mkdir -p build/flow
	+$(call ORFS,flow,config.mk)
	@echo "routed $@"

$(DUAL_NETLIST): rtl/timesar_ctrl.sv rtl/timesar_dual_ctrl.sv $(FLOW_SETUP) flow/dual_config.mk
	rm -rf build/flow_dual && mkdir -p build/flow_dual
	+$(call ORFS,flow_dual,dual_config.mk)
	@echo "routed $@"

# Activity of the routed controllers for OpenSTA power
activity: $(ACTIVITY)

build/activity/activity.vvp: $(NETLIST) flow/activity_tb.sv
	$(call ACTIVITY_BENCH,1)

build/activity/dual_activity.vvp: $(DUAL_NETLIST) flow/activity_tb.sv
	$(call ACTIVITY_BENCH,2)

build/activity/active.vcd: build/activity/activity.vvp
	vvp -n $< +vcd=$@

build/activity/powerdown.vcd: build/activity/activity.vvp
	vvp -n $< +vcd=$@ +powerdown

build/activity/dual_active.vcd: build/activity/dual_activity.vvp
	vvp -n $< +vcd=$@

build/activity/dual_powerdown.vcd: build/activity/dual_activity.vvp
	vvp -n $< +vcd=$@ +powerdown

lint:
	verilator --lint-only -Wall --top-module timesar_cosim $(RTL)
	verilator --lint-only -Wall --top-module timesar_dual_cosim $(DUAL_RTL)

# Controller reset test in Icarus, for one and two channels
.PHONY: rtl-test
rtl-test:
	mkdir -p build/rtl
	for channels in 1 2; do \
	  iverilog -g2012 -Preset_pulses_tb.CHANNELS=$$channels -o build/rtl/reset_pulses_$$channels.vvp \
	    tests/rtl/reset_pulses_tb.sv rtl/timesar_ctrl.sv || exit 1; \
	  vvp -n build/rtl/reset_pulses_$$channels.vvp | tee build/rtl/reset_pulses_$$channels.log; \
	  grep -q '^reset_pulses: pass,' build/rtl/reset_pulses_$$channels.log || exit 1; \
	done

# Measurement tests
test: venv rtl-test
	python -m pytest -q tests

# Typical conversion of DC points and a short sine, with every code
conv: all
	signoff sim signoff/timesar.toml conv --corner tt --samples 0
	python -m analysis.conv_post --codes build/signoff/timesar.sim.conv/spec/conv/tt

# Everything that CI runs
# The build steps are independent of each other, so they run side by side,
# and the two ORFS flows take two cores each.
check:
	$(MAKE) -j6 all
	$(MAKE) test
	$(MAKE) signoff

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

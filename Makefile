CORNERS := tt ss ff
VENV := build/venv
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: corners
corners: $(CORNERS:%=build/corner/%.spice)

build/corner/%.spice: design/corner_header.sh
	@mkdir -p $(@D)
	bash $< $* > $@

# PYTHON PACKAGES, in a venv of the project's own
.PHONY: venv
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# LAYOUT
LEAVES := ncff_opamp ncff_opamp_b7 rnet bias out_hold

.PHONY: layout leaves lef
layout: leaves build/gds/leeshift.gds

# The leaf configurations' planted faults rebuild the leaves alone, because a slip in a leaf may leave the top level unable to land on it
leaves: $(LEAVES:%=build/gds/%.gds)

# A1 and A2 differ only in the feedforward output ratio B, the script's second argument
build/gds/ncff_opamp.gds: layout/ncff_opamp.py layout/devices.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/ncff_opamp.py $@ 4

build/gds/ncff_opamp_b7.gds: layout/ncff_opamp.py layout/devices.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/ncff_opamp.py $@ 7

# The top level writes its LEF beside its GDS; the committed macro/leeshift.lef is a copy that lef refreshes
build/gds/leeshift.gds build/lef/leeshift.lef &: layout/leeshift.py layout/devices.py $(LEAVES:%=build/gds/%.gds)
	@mkdir -p build/gds build/lef
	$(KLAYOUT_PYTHON) layout/leeshift.py build/gds/leeshift.gds build/lef/leeshift.lef

lef: build/lef/leeshift.lef
	cp build/lef/leeshift.lef macro/leeshift.lef

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/$*.py $@

.PHONY: layout-png
layout-png: doc/ncff_opamp_layout.png doc/ncff_opamp_b7_layout.png doc/leeshift_layout.png

doc/%_layout.png: layout/render.py build/gds/%.gds
	$(KLAYOUT_PYTHON) layout/render.py build/gds/$*.gds $@

# TESTS: measurement code, then every sign-off configuration, then the open items
.PHONY: test
test: venv layout logic
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# HEADROOM at the ripple trough: ss, -40 C, VDD = 1.42 V, inputs at 0.81 V
.PHONY: headroom
headroom: build/corner/ss.spice
	python3 design/headroom.py > build/headroom.md
	@cat build/headroom.md

# RUNS OUTSIDE SIGN-OFF
.PHONY: crossings limit-cases datasheet-runs mechanism sweep-frequency sweep-amplitude fault-model
crossings: venv layout
	bash design/crossings.sh

limit-cases: venv layout
	bash design/limit_cases.sh

datasheet-runs: venv layout
	bash design/datasheet.sh

# MODEL SWEEPS at tt, ss and ff with transistor points at tt, CSVs in build/model
sweep-frequency: venv layout
	bash design/sweeps.sh frequency

sweep-amplitude: venv layout
	bash design/sweeps.sh amplitude

# The model bench with and without the planted fault lead_cap_across_r3
fault-model: venv layout
	bash design/fault_model.sh

# Supply rectification on schematic variants of the op-amp, which need no layout
mechanism: venv
	bash design/mechanism.sh

# DATASHEET PLOTS from the last sign-off run and the model's sweeps in build/model
.PHONY: plots
plots: venv
	python3 doc/plots.py --signoff build/signoff/leeshift --model build/model --out doc

# LOGIC: chop_clock's gate netlist, its SPICE subcircuit and its co-simulation view, all from the RTL
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC := build/chop/chop_clock_gates.v build/chop/chop_clock.spice build/chop/chop_clock_cosim.vvp
LOGIC_CHECK := build/chop/check

.PHONY: logic logic-check
logic: $(LOGIC)

build/chop/chop_clock_gates.v: design/chop_clock.tcl rtl/chop_clock.sv
	@mkdir -p $(@D)
	yosys -q -l build/chop/chop_clock_yosys.log -c design/chop_clock.tcl -- rtl/chop_clock.sv $@

build/chop/chop_clock.spice: design/gate_spice.py build/chop/chop_clock_gates.v
	python3 design/gate_spice.py build/chop/chop_clock_gates.v $@

# ngspice takes back 40 to 110 ps at some PHASE edges after the co-simulation has run ahead, and Icarus's shim
# prints an error for any step back of more than one tick, so the co-simulation is compiled with a 1 ns tick
# from copies of the kit's models in build/chop/kit with only their timescale changed. The flops and latches get
# a unit delay of one tick, which keeps them from racing each other.
COSIM_KIT := build/chop/kit/primitives.v build/chop/kit/sky130_fd_sc_hd.v

build/chop/kit/%.v: $(KIT_VERILOG)/%.v
	@mkdir -p $(@D)
	sed 's#`timescale 1ns / 1ps#`timescale 1ns / 1ns#' $< > $@

build/chop/chop_clock_cosim.vvp: benches/chop/logic/chop_clock_cosim.sv build/chop/chop_clock_gates.v $(COSIM_KIT)
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s chop_clock_cosim -o $@ \
	  $(COSIM_KIT) build/chop/chop_clock_gates.v $<

# PHASE after PD release under d_cosim and on transistors (the kit's SPICE view, about 4 minutes), at tt
logic-check: $(LOGIC) build/corner/tt.spice
	@mkdir -p $(LOGIC_CHECK)
	sed 's#$$ROOT#$(CURDIR)#g' benches/chop/chop_clock_cosim.inc > $(LOGIC_CHECK)/chop_clock_cosim.inc
	for deck in phase_cosim phase_transistors; do \
	  sed -e 's#$$ROOT/benches/chop/chop_clock_cosim.inc#chop_clock_cosim.inc#' -e 's#$$ROOT#$(CURDIR)#g' \
	    -e 's#$$PDK_ROOT#$(PDK_ROOT)#g' benches/chop/logic/$$deck.sp > $(LOGIC_CHECK)/$$deck.sp; \
	  (cd $(LOGIC_CHECK) && ngspice -b $$deck.sp > $$deck.log 2>&1) || exit 1; \
	  echo "$$deck:"; grep -E '_cycles =|Transient analysis time|Transient timepoints' $(LOGIC_CHECK)/$$deck.log; \
	done

# GRISA build and check targets

PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_RTL := rtl/grisa_sequencer.sv rtl/grisa_sequencer_core.sv

.PHONY: all rtl-test cosim synth gl-test measure-test convert sizing plots results fine-dac signoff test clean

all: cosim synth layout flow

# Whole-channel conversion at typical, printing its codes
convert: all
	signoff sim signoff/grisa.toml convert --corner typical
	@cat build/signoff/grisa.sim.convert/spec/convert/typical/conversions.txt

# Everything CI runs: own tests, then the whole sign-off
test: all measure-test rtl-test gl-test flow-gl-test signoff

measure-test:
	python3 -m pytest -q tests

# The drawn core first (DRC, LVS, its own gain row), then the channel
signoff: all
	status=0; \
	signoff run signoff/residue_amp.toml || status=1; \
	signoff run signoff/grisa.toml || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# gm/ID, threshold and delay tables at the three corners, and the gain they predict
sizing:
	python3 sizing/tables.py
	python3 sizing/delay_table.py
	python3 sizing/gain_prediction.py

# Datasheet curves from the run folders of a whole signoff run (needs matplotlib)
RUNS ?= build/signoff/grisa/spec
plots:
	python3 doc/plots/plots.py $(RUNS)

# Results tables of README.md and doc/datasheet.rst from a whole signoff run
RUN_NAME ?= the signoff run in build/signoff
results:
	python3 doc/results.py $(wildcard build/signoff/*/spec/values.csv) --run "$(RUN_NAME)"

# Fine DAC netlist, one cap_cmim instance a half-unit
fine-dac:
	python3 blocks/fine_dac.py blocks/fine_dac.sp

# Sequencer RTL
rtl-test: build/rtl/grisa_sequencer_tb.vvp
	vvp -n $<

build/rtl/grisa_sequencer_tb.vvp: tests/rtl/grisa_sequencer_tb.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Core for ngspice d_cosim
cosim: build/cosim/grisa_sequencer_cosim.vvp

build/cosim/grisa_sequencer_cosim.vvp: rtl/grisa_sequencer_cosim.v rtl/grisa_sequencer_core.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Gate netlist and its SPICE subcircuit
synth: build/synth/grisa_sequencer.sp

build/synth/grisa_sequencer.json: synth/synth.tcl $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c synth/synth.tcl

build/synth/grisa_sequencer.sp: build/synth/grisa_sequencer.json synth/netlist_to_spice.py
	python3 synth/netlist_to_spice.py $< $@

# The RTL testbench run on the gate netlist with the kit cell models
gl-test: build/synth/grisa_sequencer_gl_tb.vvp
	vvp -n $<

build/synth/grisa_sequencer_gl_tb.vvp: tests/rtl/grisa_sequencer_tb.sv build/synth/grisa_sequencer.json
	iverilog -g2012 -gno-specify -o $@ tests/rtl/grisa_sequencer_tb.sv build/synth/grisa_sequencer.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2>/dev/null

clean:
	rm -rf build

# Layout

PYTHON_EXE ?= python3
.PHONY: layout layout-plot

# residue_amp core, drawn by its gdstk script
layout: build/layout/residue_amp.gds

build/layout/residue_amp.gds: layout/residue_amp.py blocks/residue_amp.sp
	python3 layout/residue_amp.py $@

# Picture of the drawn core (KLayout's Python module)
layout-plot: doc/plots/layout.png

doc/plots/layout.png: build/layout/residue_amp.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Crossed corners
# Block testbenches at the crossed corners, and the residue gain at the drift points, with the
# residue amplifier at the delay code found at typical. Run once outside CI; each writes its table.
.PHONY: crossed drift
crossed:
	python3 blocks/tb/crossed.py

drift:
	python3 blocks/tb/crossed.py --drift

# Operating range
# The production trim on the channel with the extracted core at the 20 points of process, supply
# and temperature (blocks/tb/range_results.txt), and the core's gain at codes 0, 8 and 15 there
# (blocks/tb/range_fixed.txt). Run outside CI; range fails when a point misses 2 % of 4 or has no
# spare code at an end of the trim range.
.PHONY: range range-fixed
RANGE_JOBS ?= 6
range: all
	python3 blocks/tb/range.py --jobs $(RANGE_JOBS)

range-fixed: all
	python3 blocks/tb/range.py --fixed --jobs $(RANGE_JOBS)

# Stress
# Inputs that no sign-off bench uses, at the three corners: a near-Nyquist sine and DC levels in
# small steps near both ends of the range (blocks/tb/stress_results.txt). Run outside CI.
.PHONY: stress
STRESS_JOBS ?= 6
stress: all
	python3 blocks/tb/stress.py --jobs $(STRESS_JOBS)

# Flow
# The sequencer through the stock ORFS flow for ihp-sg13g2, and its routed netlist as a SPICE
# subcircuit for the power and sleep benches. Every flow output stays under build/flow.
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= $(shell nproc)
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/grisa_sequencer/base
FLOW_INPUTS := flow/config.mk flow/grisa_sequencer.sdc flow/make_tracks.tcl flow/fastroute.tcl \
	flow/post_cts.tcl flow/fill.tcl $(SEQUENCER_RTL)
.PHONY: flow flow-gl-test

flow: build/flow/grisa_sequencer.sp

$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish

build/flow/grisa_sequencer.sp: $(FLOW_RESULTS)/6_final.odb synth/flow_to_spice.py synth/netlist_to_spice.py
	python3 synth/flow_to_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@ \
		--def $(FLOW_RESULTS)/6_final.def --clock-sinks build/flow/grisa_sequencer_clocks.ctl

# The RTL testbench on the routed netlist with the kit cell models
flow-gl-test: build/flow/grisa_sequencer_gl_tb.vvp
	vvp -n $<

build/flow/grisa_sequencer_gl_tb.vvp: tests/rtl/grisa_sequencer_tb.sv $(FLOW_RESULTS)/6_final.odb
	iverilog -g2012 -gno-specify -o $@ tests/rtl/grisa_sequencer_tb.sv $(FLOW_RESULTS)/6_final.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2>/dev/null

# Model
# The sequencer's logic bench and reset test around the real-number model, and the model's
# sine run on the hand-written nominal parameters, outside signoff. Both write under build/.
.PHONY: model-logic model-sine

model-logic:
	python3 -m model.logic

model-sine:
	python3 -m model.bench --parameters tests/cases/model_parameters_nominal.txt

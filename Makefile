# GRISA build and check targets

PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_RTL := rtl/grisa_sequencer.sv rtl/grisa_sequencer_core.sv

.PHONY: all rtl-test cosim synth gl-test measure-test convert sizing plots signoff test clean

all: cosim synth

# Whole-channel conversion at typical, printing its codes
convert: all
	signoff sim signoff/grisa.toml convert --corner typical
	@cat build/signoff/grisa.sim.convert/spec/convert/typical/conversions.txt

# Everything CI runs: own tests, then the whole sign-off
test: all measure-test rtl-test gl-test signoff

measure-test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/grisa.toml; status=$$?; \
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

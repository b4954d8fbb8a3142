# ----------------------------------------------------------------------------
# Makefile  build, benches and checks of the athwart macro
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
.DELETE_ON_ERROR:
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := master_switch slave_pair cdac comparator
NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL        := rtl/athwart_seq_cosim.v rtl/athwart_seq.sv rtl/athwart_sar.sv
COSIM      := $(BUILD)/cosim/athwart_seq_cosim.so
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := $(BUILD)/gds/sampler.gds
MODEL_SRC  := rtl/athwart_seq.sv rtl/athwart_sar.sv model/athwart_analog.sv \
              model/athwart_model.sv model/athwart_model_tb.sv
MODEL      := $(BUILD)/model/athwart_model_tb

.PHONY: all netlists stress-nodes layouts cosim model seq flow test check demo crossed wake-sweep loaded clean

all: netlists layouts cosim model

# ----------------------------------------------------------------------------
# Leaf cell netlists from the xschem schematics
# ----------------------------------------------------------------------------

netlists: $(NETLISTS) $(BUILD)/netlist/sampler.spice

# xschem exits non-zero on an unconnected pin, so any status stops the build
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

# The drawn sampler is one leaf: its level and its children in one file. The
# sampler bench must save every terminal of its devices for the stress figure.
SAMPLER_PARTS := spice/sampler.spice $(BUILD)/netlist/master_switch.spice \
                 $(BUILD)/netlist/slave_pair.spice

$(BUILD)/netlist/sampler.spice: $(SAMPLER_PARTS)
	cat $^ > $@
	$(PYTHON) scripts/sampler_nodes.py check benches/sampler.sp $@

# after a change of the cells' inner nets
stress-nodes: $(SAMPLER_PARTS)
	cat $^ | $(PYTHON) scripts/sampler_nodes.py write benches/sampler.sp /dev/stdin

# ----------------------------------------------------------------------------
# Layout, drawn by Magic from the kit's device generators
# ----------------------------------------------------------------------------

layouts: $(LAYOUTS)

# the script reads each cell's devices from its netlist
$(BUILD)/gds/%.gds: layout/%.tcl $(NETLISTS)
	@mkdir -p $(@D) && rm -f $@
	cd $(@D) && LAYOUT_OUT=. LAYOUT_NETLISTS=$(abspath $(BUILD)/netlist) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer for d_cosim, compiled by Verilator
# ----------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names the library after its first .v source, hence the wrapper first
$(COSIM): $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b -q vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }
	@# the d_cosim node lists in benches/harness.spice follow this order
	@grep VL_DATA $(@D)/athwart_seq_cosim_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ' \
	    | grep -qx 'word drive ' || { echo "unexpected d_cosim output order"; exit 1; }

# ----------------------------------------------------------------------------
# Real-number model on the tone testbench, compiled by Verilator
# ----------------------------------------------------------------------------

model: $(MODEL)

# the RTL carries no timescale, so the model's is given on the command line
$(MODEL): $(MODEL_SRC)
	@rm -rf $(@D) && mkdir -p $(@D)
	verilator --binary --timing -O2 --timescale 1ps/1fs -Wno-fatal -Wno-lint \
	    -Wno-style -Wno-ZERODLY --top-module athwart_model_tb -Mdir $(@D)/obj \
	    -o $(abspath $@) $(MODEL_SRC) > $(@D)/verilator.log 2>&1 \
	    || { tail -20 $(@D)/verilator.log; exit 1; }
	@test -x $@ || { tail -20 $(@D)/verilator.log; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer benches, run by hand into build/seq
# ----------------------------------------------------------------------------

seq:
	bash tb/seq_bench.sh
	bash tb/seq_reset.sh

# the sequencer through the kit's OpenROAD flow, into build/flow
flow:
	bash flow/seq_flow.sh

# ----------------------------------------------------------------------------
# Own tests, sign-off and demo
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# signoff prints the verdict last; OPEN exits 0 with every failure pending
check: all test
	signoff run signoff/sampler.toml
	signoff run signoff/athwart.toml
	@echo
	@echo "Pending (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending

DEMO_RUN := $(BUILD)/signoff/athwart.sim.adc_sine/spec/adc_sine/typ

demo: all
	signoff sim signoff/athwart.toml adc_sine --corner typ --samples 0
	$(PYTHON) scripts/plot_spectrum.py $(DEMO_RUN)/codes.txt $(BUILD)/demo/spectrum_typ.png
	@echo "spectrum: $(BUILD)/demo/spectrum_typ.png"

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/corner_runs.rst
# ----------------------------------------------------------------------------

CROSSED         := ff_low_hot,ss_high_cold,sf_low_hot,sf_high_cold,fs_low_hot,fs_high_cold,ff_passive_wcs,ss_passive_bcs
CROSSED_BENCHES := sampler comparator cdac_settle adc_pd
JOBS            ?= 4

crossed: all
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
	    --samples 0 -j $(JOBS) --out $(BUILD)/crossed

# pd released 0.7 ns before each of the five clk edges up to the counted instant
WAKE_RELEASES := 40.3n,42.8n,45.3n,47.8n,50.3n

wake-sweep: all
	signoff sim signoff/athwart.toml adc_wake --corner typ \
	    --at t_pd_off=$(WAKE_RELEASES) -j $(JOBS) --out $(BUILD)/wake_sweep

# the sampler at cold with 100 fF to vss on every control net
LOADED := $(BUILD)/netlist_loaded

loaded: netlists
	@mkdir -p $(LOADED)
	$(PYTHON) scripts/load_controls.py $(BUILD)/netlist/sampler.spice 100f $(LOADED)/sampler.spice
	cp $(BUILD)/netlist/cdac.spice $(BUILD)/netlist/comparator.spice $(LOADED)/
	signoff sim corners/loaded.toml sampler --corner cold --samples 0 \
	    --out $(BUILD)/loaded

clean:
	rm -rf $(BUILD)

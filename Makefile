# mica-delta build, tests and sign-off

PYTHON ?= python3
JOBS ?= 2
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG := signoff/mica_delta.toml
BUILD := build/rtl

.PHONY: all setup rtl flow layout layout-rules layout-plot test test-python test-rtl typical signoff crossings sizing plots clean

all: setup rtl build/clock_pwl.spice build/clock_marks.spice design/cmim_arrays.spice layout

# SET-UP
build/setup.stamp: requirements.txt
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@for tool in ngspice iverilog vvp yosys signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

setup: build/setup.stamp

# SEQUENCER
# The kit cells that the RTL instantiates are copied out of the kit's Verilog at build
# time, because Icarus cannot compile the whole file (edge-sensitive ifnone paths).
KIT_CELLS := sg13g2_lgcp_1 sg13g2_nand2_1 sg13g2_and2_1

$(BUILD)/kit_cells.v: $(KIT)/verilog/sg13g2_stdcell.v Makefile
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(BUILD)
	{ echo '`timescale 1ns/10ps'; for cell in $(KIT_CELLS); do sed -n "/^module $$cell /,/^endmodule/p" $<; done; } > $@
	for cell in $(KIT_CELLS); do grep -q "^module $$cell " $@ || { echo "no $$cell in $<" >&2; exit 1; }; done

$(BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv $(BUILD)/kit_cells.v
	iverilog -g2012 -o $@ $^ $(KIT)/verilog/sg13g2_udp.v

$(BUILD)/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	mkdir -p $(BUILD)
	SEQUENCER_OUT=$(BUILD) TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl

$(BUILD)/sequencer_cells.spice: $(BUILD)/sequencer.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

rtl: $(BUILD)/sequencer_cosim.vvp $(BUILD)/sequencer_cells.spice

# The sequencer through the stock OpenROAD flow, routed, in build/flow
flow:
	$(PYTHON) flow/orfs.py

# WHOLE-CIRCUIT CLOCK
build/clock_pwl.spice: benches/clock_pwl.py
	mkdir -p build
	$(PYTHON) $< $@

build/clock_marks.spice: benches/clock_pwl.py
	mkdir -p build
	$(PYTHON) $< --marks $@

design/cmim_arrays.spice: design/cmim_arrays.py
	$(PYTHON) $< $@

# LAYOUT
build/ota.gds: layout/ota.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=$@

layout: build/ota.gds

# LU.b and the wide-line spacing, measured apart from the kit's deck
layout-rules: build/ota.gds
	$(PYTHON) -m layout.rules $< --cell ota

layout-plot: build/ota.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=$< -rd out=doc/ota_layout.png

# TESTS
# The same script is signoff's sequencer bench, which judges its two counts.
test-rtl:
	mkdir -p $(BUILD)/bench
	tests/rtl/sequencer_bench.sh $(BUILD)/bench > $(BUILD)/bench/figures.txt
	cat $(BUILD)/bench/figures.txt
	grep -qx 'failures = 0' $(BUILD)/bench/figures.txt
	grep -qx 'unknown_outputs = 0' $(BUILD)/bench/figures.txt

test-python: setup
	$(PYTHON) -m pytest -q tests sizing

test: all test-rtl test-python layout-rules

# RUNS
typical: all
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) model/plot_spectrum.py build/signoff/mica_delta.sim.tone/spec/tone/tt/bits.txt doc/tone_spectrum_tt.png

signoff: all
	signoff run $(CONFIG)

# DATASHEET PLOTS
# One signoff sim a run folder. The dc and wake runs take about 12 and 10 CPU-minutes; point
# RUNS at folders of earlier runs to plot them again.
RUNS ?= build/runs
MODEL_RUNS := $(RUNS)/model_ff_hot $(RUNS)/model_tt
DC_RUN := $(RUNS)/dc_tt_vin_0.25
WAKE_RUN := $(RUNS)/wake_tt

$(RUNS)/model_ff_hot/spec/model/ff_hot/parameters.json: | setup
	signoff sim $(CONFIG) model --corner ff_hot -j 1 --out $(RUNS)/model_ff_hot

$(RUNS)/model_tt/spec/model/tt/parameters.json: | setup
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(RUNS)/model_tt

$(DC_RUN)/spec/dc/tt_vin_0.25/bits.txt: | setup rtl
	signoff sim $(CONFIG) dc --corner tt --samples 0 --at vin=0.25 -j 1 --out $(DC_RUN)

$(WAKE_RUN)/spec/wake/tt/wake_wave.txt: | setup rtl
	signoff sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out $(WAKE_RUN)

plots: $(RUNS)/model_ff_hot/spec/model/ff_hot/parameters.json $(RUNS)/model_tt/spec/model/tt/parameters.json \
		$(DC_RUN)/spec/dc/tt_vin_0.25/bits.txt $(WAKE_RUN)/spec/wake/tt/wake_wave.txt
	$(PYTHON) -m model.plots spectrum $(RUNS)/model_ff_hot doc/model_spectrum.png
	$(PYTHON) -m model.plots sweep $(RUNS)/model_ff_hot doc/model_sweep.png
	$(PYTHON) -m model.plots density doc/ones_density.png $(addprefix --model ,$(MODEL_RUNS)) --dc $(DC_RUN)
	$(PYTHON) -m model.plots wake $(WAKE_RUN) doc/wake.png

# Outside CI: each block's shortest bench at corners beyond the locked three
crossings: all
	$(PYTHON) crossings/run.py --jobs $(JOBS)

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build

# ==============================================================================
# Makefile                                  build, test and sign-off targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pixel.toml
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

export TMPDIR := /tmp

.PHONY: all rtl layout test frame pixel crossings flow records plots signoff clean

all: rtl layout

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/counter.vvp build/rtl/counter_verilated.so build/rtl/counter_cells.spice

build/rtl/counter.vvp: rtl/counter.sv rtl/counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Icarus's libvvp runs once in a process, so a deck with several transients
# loads this Verilator model, which d_cosim builds afresh for each one.
# vlnggen names its library after a .v source and so writes ".so" here.
build/rtl/counter_verilated.so: rtl/counter.sv rtl/counter_cosim.sv
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice vlnggen -- --top-module counter_cosim $(abspath $^)
	mv build/rtl/verilator/.so $@

build/rtl/counter_synth.json: rtl/counter.sv rtl/synth.tcl
	mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/counter_cells.spice: build/rtl/counter_synth.json rtl/json_to_spice.py
	$(PYTHON) rtl/json_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

CORE_CELLS := cells/core.spice cells/comparator.spice cells/oneshot.spice

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py $(CORE_CELLS)
	mkdir -p $(@D)
	$(KLAYOUT) -rd root=. -rd output=$@ -r layout/core.py

# The picture is committed, so it is remade only by name.
doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/plot.py

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

PIXEL_RUN := build/signoff/pixel.sim.pixel/spec/pixel/tt
FRAME_RUN := build/signoff/pixel.sim.frame/spec/frame/tt

pixel: rtl layout
	$(SIGNOFF) sim $(CONFIG) pixel --corner tt
	$(PYTHON) -m model.plot_frame $(PIXEL_RUN)/pixel_ramp.txt build/pixel_ramp.png \
	    --start 25e-6 --title "Range L at 90 nA after power-up, tt (pixel bench)"

frame: rtl layout
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(PYTHON) -m model.plot_frame $(FRAME_RUN)/frame_wave.txt build/frame_ramp.png

# Corner crossings, run once outside CI; each bench runs at every corner of
# the crossings configuration and leaves its figures in its run folder.
CROSSING_BENCHES := startup loop comparator oneshot reset

crossings: rtl
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench || status=1; \
	done; \
	exit $$status

# The counter through the stock flow, to build/flow, on NUM_CORES cores.
NUM_CORES ?= 2

flow:
	NUM_CORES=$(NUM_CORES) $(PYTHON) flow/run.py

# Long records from the model, at every corner of the model bench. The
# records under doc/records are committed with this generator.
MODEL_RUN := build/signoff/pixel.sim.model/spec/model

records: rtl layout
	$(SIGNOFF) sim $(CONFIG) model
	$(PYTHON) -m model.records $(MODEL_RUN)/tt $(MODEL_RUN)/ss_cold $(MODEL_RUN)/ff_hot \
	    --output doc/records \
	    --source "model bench, signoff sim at commit $$(git rev-parse --short HEAD)"

# Datasheet plots from the records and a sign-off run's values. They are
# committed, so they are remade only by name.
VALUES ?= build/signoff/pixel/spec/values.csv
RUN    ?= sign-off run of commit $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) -m model.plot_datasheet $(VALUES) doc/records doc --run "$(RUN)"

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# ==============================================================================
# Makefile                                  build, test and sign-off targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pixel.toml
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export TMPDIR := /tmp

.PHONY: all rtl test frame signoff clean

all: rtl

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/counter.vvp build/rtl/counter_cells.spice

build/rtl/counter.vvp: rtl/counter.sv rtl/counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/counter_synth.json: rtl/counter.sv rtl/synth.tcl
	mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/counter_cells.spice: build/rtl/counter_synth.json rtl/json_to_spice.py
	$(PYTHON) rtl/json_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

FRAME_RUN := build/signoff/pixel.sim.frame/spec/frame/tt

frame: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(PYTHON) -m model.plot_frame $(FRAME_RUN)/frame_wave.txt build/frame_ramp.png

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

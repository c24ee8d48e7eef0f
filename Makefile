# ==============================================================================
# Makefile                                  build, test and sign-off targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pixel.toml
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

export TMPDIR := /tmp

.PHONY: all rtl layout test frame signoff clean

all: rtl layout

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

FRAME_RUN := build/signoff/pixel.sim.frame/spec/frame/tt

frame: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(PYTHON) -m model.plot_frame $(FRAME_RUN)/frame_wave.txt build/frame_ramp.png

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

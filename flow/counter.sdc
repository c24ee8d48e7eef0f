# ==============================================================================
# counter.sdc                                  clocks and crossings of counter
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# SPIKE at the shortest re-fire period that the one-shot allows, 279 ns, the
# comparator bench's re-fire figure at ff_hot on the extracted core.
set spike_period 279.0
set frame_period 1000000.0

create_clock -name spike -period $spike_period [get_ports spike]
create_clock -name frame -period $frame_period [get_ports frame]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# The count is read during the frame after its capture.
set_output_delay [expr {0.5 * $frame_period}] -clock frame [get_ports {count[*] ovf}]

# rst_n has no synchroniser in the counter. The zero input delay only gives
# the bound on it below a starting point.
set_input_delay 0.0 -clock frame [get_ports rst_n]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Synthesis leaves three of the Gray registers with generated names, so the
# domains are taken by their clocks. The only path from
# the spike domain into the frame domain ends on the Gray capture.
set spike_registers [all_registers -clock spike]
set frame_registers [all_registers -clock frame]
if {[llength $spike_registers] != 16 || [llength $frame_registers] != 43} {
  error "counter.sdc: expected 16 SPIKE and 43 FRAME registers"
}

# The Gray register to its frame-domain capture is asynchronous. Its paths
# are bounded at one SPIKE period, so the bits of one Gray value arrive
# within a spike of each other and a capture sees one of two neighbours.
set_max_delay -ignore_clock_latency $spike_period \
    -from $spike_registers -to $frame_registers
# No hold relation exists between the two clocks.
set_false_path -hold -from $spike_registers -to $frame_registers

# The spike domain reads nothing of the frame domain, so no path runs from
# FRAME to SPIKE.

# rst_n is asynchronous to both clocks. Its assertion and release are
# bounded at one SPIKE period to every register, with no hold relation.
set_max_delay -ignore_clock_latency $spike_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

charge that a reset removes from the integrator, for the model
* ==============================================================================
* reset.sp                   one reset from a ramp through VTH, one range
* ==============================================================================

.include $ROOT/cells/ctia.spice

* pixel_open is the project's pixel with OUT brought out as a port, written
* by the model bench from cells/pixel.spice.
.include pixel_open.spice

.param rangesel=0 isense=50n sensor_on=20u tstop=29u tmax=10n

* ------------------------------------------------------------------------------
* Supply, references and pixel
* ------------------------------------------------------------------------------
* The pixel powers up from VDD = 0 as in the spike runs, so no operating
* point of the pixel with no sensor current is needed. From a DC start that
* point converged only through ngspice's transient fallback at ss_cold
* (Design Failure Notes 6.4).

Vdd       vdd          0            pwl(0 0 1u {vdd})
Vrefsrc   vref_src     0            0.35
Rref      vref_src     vref         1k
Vthsrc    vth_src      0            0.75
Rth       vth_src      vth          1k
Vrange    range_src    0            dc {vdd*rangesel}
Rrange    range_src    range        1k

Csensor   iin          0            5p
.ic       v(iin)=0.35 v(armed)=0 v(seen)=0
Xpix      vdd 0 iin vref vth range spike out pixel_open

* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike        0            44f

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* The counter runs in d_cosim as in the spike runs, so ngspice runs at the
* truncation-error tolerance of 1 that it takes in any circuit with an
* XSPICE device. Without it range H stopped with "timestep too small" at
* ss_cold, 7.3 us into the run (Design Failure Notes 4.1 and 6.4).

Vframe    frame        0            0
Vresetn   reset_n      0            pwl(0 0 2u 0 2.001u {vdd})
Abridge   [reset_n frame spike] [d_reset_n d_frame d_spike] to_digital
* one threshold, so an edge never passes through the unknown state
.model    to_digital adc_bridge(in_low=0.6 in_high=0.6)
Acounter  [d_reset_n d_frame d_spike] [d_ovf d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter_rtl
.model    counter_rtl d_cosim simulation="ivlng" sim_args=["./counter.vvp"]

* ------------------------------------------------------------------------------
* Sensor current
* ------------------------------------------------------------------------------
* The current runs from sensor_on, so OUT ramps through VTH as in a spike
* train, and is cut at the second decision of the comparator. The first ramp
* starts from OUT's low rail after power-up and leaves the sensor node off
* its level in the train. By the second the node has returned. Each latch is
* a capacitor charged at 1 V/ns, so the cut falls about 0.5 ns after the
* decision and before ISO opens, and no charge of the ramp reaches the
* sensor node while it is isolated.

Barm      0            armed        I = 1m*0.5*(1 + tanh(50*(v(xpix.rst) - 0.5*{vdd})))
+                                       *0.5*(1 - tanh(20*(v(armed) - 1)))
Carm      armed        0            1p
Rarm      armed        0            1e12
Bcut      0            seen         I = 1m*0.5*(1 + tanh(50*(v(xpix.xcore.decision) - 0.5*{vdd})))
+                                       *0.5*(1 + tanh(50*(v(armed) - 0.5)))
+                                       *0.5*(1 - tanh(50*(v(xpix.rst) - 0.5*{vdd})))
+                                       *0.5*(1 - tanh(20*(v(seen) - 1)))
Cseen     seen         0            1p
Rseen     seen         0            1e12
Bsensor   iin          0            I = {isense}*0.5*(1 + tanh(1e9*(time - {sensor_on})))
+                                       *0.5*(1 - tanh(50*(v(seen) - 0.5)))

.control
set num_threads=1

save v(out) v(xpix.rst) v(xpix.iso) v(xpix.xcore.decision) v(xpix.xctia.inn) v(iin) v(seen)
tran 1n $&tstop 0 $&tmax
rusage tranpoints traniter
wrdata reset_wave.txt v(out) v(xpix.rst) v(xpix.iso) v(xpix.xcore.decision) v(xpix.xctia.inn) v(iin) v(seen)
.endc
.end

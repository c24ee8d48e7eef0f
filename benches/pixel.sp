power-up with the sensor on, then short frames in both ranges
* ==============================================================================
* pixel.sp                         counter output against spikes, both ranges
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/pixel.spice

* ------------------------------------------------------------------------------
* Supply, references and pixel
* ------------------------------------------------------------------------------
* The sensor draws 90% of full scale from the start, before the supply is up.
* At 40 us the range changes to H and the current to 90% of its full scale.

Vdd       vdd      0        pwl(0 0 1u {vdd})
Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k
Vrange    range_src 0       pwl(0 0 40u 0 40.001u {vdd})
Rrange    range_src range   1k

Isensor   iin      0        pwl(0 90n 40u 90n 40.001u 720n)
Csensor   iin      0        5p
Xpix      vdd 0 iin vref vth range spike pixel
* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike    0        44f

* ------------------------------------------------------------------------------
* Frame clock and counter
* ------------------------------------------------------------------------------
* Eight FRAME edges 10 us apart from 10 us. Each frame is reported one frame
* after its end, so the last edge only reads out the frame before it.

Vframe    frame    0        pulse(0 {vdd} 10u 1n 1n 3u 10u 8)
Vresetn   reset_n  0        pwl(0 0 5u 0 5.001u {vdd})

Abridge   [reset_n frame spike] [d_reset_n d_frame d_spike] to_digital
* one threshold, so an edge never passes through the unknown state, which
* Icarus would take as a second rising edge
.model    to_digital adc_bridge(in_low=0.6 in_high=0.6)
Acounter  [d_reset_n d_frame d_spike] [d_ovf d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter_rtl
.model    counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter.vvp"]
Adac      [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d_ovf] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 ovf] to_analog
.model    to_analog dac_bridge(out_low=0 out_high=1)

.control
set num_threads=1
save v(spike) v(frame) v(xpix.out) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(ovf)
tran 5n 83u 0 20n
rusage tranpoints traniter
wrdata pixel_wave.txt v(spike) v(frame) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(ovf)
wrdata pixel_ramp.txt v(xpix.out) v(spike)
.endc
.end

one 1 ms frame at half scale in range L, counted by the counter
* ==============================================================================
* frame.sp                                   frame count at 50 nA in range L
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/pixel.spice

* ------------------------------------------------------------------------------
* Supply, references and pixel
* ------------------------------------------------------------------------------

Vdd       vdd      0        pwl(0 0 1u {vdd})
Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k
Vrange    range_src 0       0
Rrange    range_src range   1k

* The sensor node starts at VREF and its current comes on once the bias is up.
Isensor   iin      0        pwl(0 0 3u 0 3.001u 50n)
Csensor   iin      0        5p
.ic       v(iin)=0.35
Xpix      vdd 0 iin vref vth range spike pixel
* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike    0        44f

* ------------------------------------------------------------------------------
* Frame clock and counter
* ------------------------------------------------------------------------------
* FRAME rises at 15, 20, 1020 and 1025 us. The frame from 20 to 1020 us is
* reported after the edge at 1025 us.

Vframe    frame    0        pwl(0 0 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0
+                                20u 0 20.001u {vdd} 22u {vdd} 22.001u 0
+                                1020u 0 1020.001u {vdd} 1022u {vdd} 1022.001u 0
+                                1025u 0 1025.001u {vdd} 1027u {vdd} 1027.001u 0)
Vresetn   reset_n  0        pwl(0 0 10u 0 10.001u {vdd})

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
save v(spike) v(xpix.out) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(ovf)
tran 5n 1027u 0 50n
rusage tranpoints traniter

meas tran b0 find v(a0) at=1026.5u
meas tran b1 find v(a1) at=1026.5u
meas tran b2 find v(a2) at=1026.5u
meas tran b3 find v(a3) at=1026.5u
meas tran b4 find v(a4) at=1026.5u
meas tran b5 find v(a5) at=1026.5u
meas tran b6 find v(a6) at=1026.5u
meas tran b7 find v(a7) at=1026.5u
meas tran b8 find v(a8) at=1026.5u
meas tran b9 find v(a9) at=1026.5u
meas tran overflow find v(ovf) at=1026.5u

let count = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7 + 256*b8 + 512*b9
echo "count = $&count"
echo "overflow = $&overflow"
wrdata frame_wave.txt v(xpix.out) v(spike)
.endc
.end

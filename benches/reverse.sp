reversed sensor current in range L, clamp and recovery
* ==============================================================================
* reverse.sp                         reversed sensor current and recovery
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

* The sensor sources 100 nA into IIN from 3 to 93 us, which drives OUT to its
* low rail and IIN up to the clamp, and then sinks full scale again.
Isensor   iin      0        pwl(0 0 3u 0 3.001u -100n 93u -100n 93.001u 100n)
Csensor   iin      0        5p
.ic       v(iin)=0.35
Xpix      vdd 0 iin vref vth range spike pixel
* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike    0        44f

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* SPIKE clocks the counter as in the product. Its XSPICE devices make ngspice
* run the whole deck at trtol 1 (Design Failure Notes 4.1). FRAME is held low
* because the bench reads SPIKE and not the count, so the count outputs are
* left open. RESET_N is released at 3 us, once the bias is up.

Vframe    frame    0        0
Vresetn   reset_n  0        pwl(0 0 3u 0 3.001u {vdd})

Abridge   [reset_n frame spike] [d_reset_n d_frame d_spike] to_digital
* one threshold, so an edge never passes through the unknown state, which
* Icarus would take as a second rising edge
.model    to_digital adc_bridge(in_low=0.6 in_high=0.6)
Acounter  [d_reset_n d_frame d_spike] [d_ovf d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter_rtl
.model    counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter.vvp"]

.control
set num_threads=1
save v(iin) v(vdd) v(spike) v(xpix.out)
tran 5n 190u 0 200n
rusage tranpoints traniter

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

let excess = v(iin) - v(vdd)
let half = v(vdd) / 2
let peak = -1
let resumed = -1
meas tran peak    max excess from=3u to=93u
meas tran resumed when v(spike)=half rise=1 from=93u
if resumed < 0
  echo "reverse: no spike after the current returned"
  quit 1
end
let fourth = -1
meas tran fourth  when v(spike)=half rise=4 from=93u
if fourth < 0
  echo "reverse: counting did not resume"
  quit 1
end

let clamp_mv     = 1000 * peak
let recovery_us  = 1e6 * (resumed - 93e-6)
let period_us    = 1e6 * (fourth - resumed) / 3
echo "clamp_mv = $&clamp_mv"
echo "recovery_us = $&recovery_us"
echo "period_after_us = $&period_us"
wrdata reverse_wave.txt v(iin) v(spike)
.endc
.end

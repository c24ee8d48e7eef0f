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

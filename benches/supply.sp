spike period under a square-wave ripple on the supply
* ==============================================================================
* supply.sp                          full-scale period with and without ripple
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/pixel.spice

.param isense=100n rangesel=0 ripple=0 phase=0 sensor_on=3u

* ------------------------------------------------------------------------------
* Supply with ripple
* ------------------------------------------------------------------------------
* 50 mVpp at 10 MHz with 1 ns edges. The start phase moves the ripple against
* the spikes, so that the first and last crossings of the ten periods see
* every part of the ripple. The ripple starts once VDD is up, because each of
* its edges costs timepoints.

* A pulse source sits at its first level before its delay, so the square wave
* alone held VDD 25 mV low through power-up, and every ripple run then started
* from another state than the clean run. Vstart cancels that level until the
* ripple's first edge.
Vdd       vdd_dc   0        pwl(0 0 1u {vdd})
Vstart    vdd_mid  vdd_dc   pulse({ripple/2} 0 {1.5u+phase} 1n 1n 1 2)
Vripple   vdd      vdd_mid  pulse({-ripple/2} {ripple/2} {1.5u+phase} 1n 1n 49n 100n)

* ------------------------------------------------------------------------------
* References, sensor and pixel
* ------------------------------------------------------------------------------

Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k
Vrange    range_src 0       dc {vdd*rangesel}
Rrange    range_src range   1k

* The sensor node starts at VREF and its current comes on once the bias is up.
* The node then settles from VREF to the level the summing node keeps during
* the ramp, over five periods at tt and eight at ss_cold, and the periods are
* short while it does. Each run lasts 26 us, so the last ten periods follow
* that settling at every corner.
Isensor   iin      0        pwl(0 0 {sensor_on} 0 {sensor_on+1n} {isense})
Csensor   iin      0        5p
.ic       v(iin)=0.35
Xpix      vdd 0 iin vref vth range spike pixel
* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike    0        44f

.control
set num_threads=1
save v(spike) v(xpix.out)

foreach rangesel 0 1
  alterparam rangesel = $rangesel
  if $rangesel = 0
    set name = l
    alterparam isense = 100n
  else
    set name = h
    alterparam isense = 800n
  end

  * clean run
  alterparam ripple = 0
  reset
  tran 2n 26u 0 25n
  rusage tranpoints traniter
  wrdata supply_{$name}_clean.txt v(spike) v(xpix.out)

  * eight phases over one ripple period
  alterparam ripple = 50m
  foreach step 0 1 2 3 4 5 6 7
    let delay = $step * 12.5e-9
    set value = "$&delay"
    alterparam phase = {$value}
    reset
    tran 2n 26u 0 25n
    rusage tranpoints traniter
    wrdata supply_{$name}_phase{$step}.txt v(spike) v(xpix.out)
  end
end
.endc
.end

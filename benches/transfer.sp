spike rate against sensor current in both ranges
* ==============================================================================
* transfer.sp                            spike rate at five currents a range
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/pixel.spice

.param isense=10n rangesel=0

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
* The references come through 1 kohm, the output impedance of a column buffer.

Vdd       vdd      0        pwl(0 0 1u {vdd})
Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k
Vrange    range_src 0       dc {vdd*rangesel}
Rrange    range_src range   1k

* ------------------------------------------------------------------------------
* Sensor and pixel
* ------------------------------------------------------------------------------

Isensor   iin      0        dc {isense}
Csensor   iin      0        5p
Xpix      vdd 0 iin vref vth range spike pixel

* counter clock pins, 86 fF in the kit's Liberty
Cspike    spike    0        86f

.control
set num_threads=1
save v(spike) v(xpix.xctia.inn) v(xpix.out) v(xpix.rst) v(vref)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Each run settles for 4 us and three periods, then keeps ten more.

foreach rangesel 0 1
  alterparam rangesel = $rangesel
  if $rangesel = 0
    set name = l
    let scale = 1
  else
    set name = h
    let scale = 8
  end
  foreach fraction 10 30 50 70 90
    let nanoamps = scale * $fraction
    set value = "$&nanoamps"
    alterparam isense = {$value}n
    reset
    let stop = 4e-6 + 13.5 * 1e-13 / ($fraction * 1e-9)
    tran 2n $&stop 0 10n
    wrdata transfer_{$name}_{$value}.txt v(spike) v(xpix.xctia.inn) v(xpix.out) v(xpix.rst) v(vref)
  end
end
.endc
.end

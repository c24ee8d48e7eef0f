supply power in range H at full scale, counter as standard cells
* ==============================================================================
* power.sp                            pixel and counter power at full scale
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/build/rtl/counter_cells.spice

* ------------------------------------------------------------------------------
* Supply, references and pixel
* ------------------------------------------------------------------------------

Vdd       vdd      0        pwl(0 0 1u {vdd})
Vhalf     half     0        pwl(0 0 1u {vdd/2})
Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k
Vrange    range_src 0       pwl(0 0 1u {vdd})
Rrange    range_src range   1k

Isensor   iin      0        dc 800n
Csensor   iin      0        5p
Xpix      vdd 0 iin vref vth range spike pixel

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* The frame clock is held low: its edges come once a millisecond and add
* nothing over these few microseconds.

Vframe    frame    0        0
Vresetn   reset_n  0        pwl(0 0 2u 0 2.001u {vdd})
Xcounter  spike frame reset_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow vdd 0 counter

.control
set num_threads=1
save v(spike) v(half) v(vdd) i(vdd)
tran 2n 11u 0 5n

* four whole spike periods after settling
meas tran start   when v(spike)=v(half) rise=4
meas tran stop    when v(spike)=v(half) rise=8
meas tran current avg i(vdd) from=start to=stop
meas tran supply  avg v(vdd) from=start to=stop

let supply_uw = 1e6 * supply * (-current - 800e-9)
let period_us = 1e6 * (stop - start) / 4
echo "supply_uw = $&supply_uw"
echo "period_us = $&period_us"
.endc
.end

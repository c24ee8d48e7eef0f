supply power in range H at full scale, counter as standard cells
* ==============================================================================
* power.sp                            pixel and counter power at full scale
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/build/rtl/counter_cells.spice

.param part=1 spike_period=1u spike_width=60n

* ------------------------------------------------------------------------------
* Part 1, the pixel
* ------------------------------------------------------------------------------
* The counter's 2,000 transistors would be solved at every timepoint of the
* pixel, which takes over half an hour. The pixel runs first with SPIKE loaded
* by the counter's clock pins (16 pins of 2.77 fF in the kit's Liberty), and the
* counter then runs alone on a SPIKE of the same period and width. Both draw
* from the same supply, so their powers add.

.if (part == 1)

Vdd       vdd      0        pwl(0 0 1u {vdd})
Vhalf     half     0        pwl(0 0 1u {vdd/2})
Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k
Vrange    range_src 0       pwl(0 0 1u {vdd})
Rrange    range_src range   1k

* The sensor node starts at VREF and its current comes on once the bias is up.
Isensor   iin      0        pwl(0 0 3u 0 3.001u 800n)
Csensor   iin      0        5p
.ic       v(iin)=0.35
Cspike    spike    0        44f

* The pixel's blocks are placed as in cells/pixel.spice, each on a supply
* ammeter of its own, so the power splits by block. The sensor's current
* comes through the OTA's output stage and is taken off the CTIA's share.
Vmbias    vdd      vdd_bias 0
Vmctia    vdd      vdd_ctia 0
Vmcore    vdd      vdd_core 0
Xbias     vdd_bias 0 nb pb nc pc                                            bias
Xctia     vdd_ctia 0 iin vref out range rst rstb iso isob boost nb pb nc pc ctia
Xcore     vdd_core 0 out vth spike rst rstb iso isob boost nb              core

XCrst     rst      0        cparasitic c=6f
XCrstb    rstb     0        cparasitic c=6f
XCiso     iso      0        cparasitic c=4f
XCisob    isob     0        cparasitic c=4f
XCboost   boost    0        cparasitic c=3f
XCout     out      0        cparasitic c=4f
XCvref    vref     0        cparasitic c=10f
XCvth     vth      0        cparasitic c=3f
XCspike   spike    0        cparasitic c=3f

* ------------------------------------------------------------------------------
* Part 2, the counter
* ------------------------------------------------------------------------------
* The frame clock is held low: its edges come once a millisecond and add
* nothing over these few microseconds.

.else

Vdd       vdd      0        {vdd}
Vhalf     half     0        {vdd/2}
Vspike    spike_source 0    pulse(0 {vdd} 1u 1n 1n {spike_width} {spike_period})
Rspike    spike_source spike 5k
Vframe    frame    0        0
Vresetn   reset_n  0        pwl(0 0 0.5u 0 0.501u {vdd})
Xcounter  spike frame reset_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow vdd 0 counter

.endif

.control
set num_threads=1

* Pixel over four whole spike periods, from the second spike after the sensor
* comes on.
save v(spike) v(half) v(vdd) i(vdd) i(vmbias) i(vmctia) i(vmcore)
tran 2n 11.5u 0 25n
rusage tranpoints traniter
meas tran start       when v(spike)=v(half) rise=1 td=6u
meas tran stop        when v(spike)=v(half) rise=5 td=6u
meas tran width_start when v(spike)=v(half) rise=2 td=6u
meas tran width_stop  when v(spike)=v(half) fall=2 td=6u
meas tran current avg i(vdd) from=start to=stop
meas tran supply  avg v(vdd) from=start to=stop
meas tran bias_current avg i(vmbias) from=start to=stop
meas tran ctia_current avg i(vmctia) from=start to=stop
meas tran core_current avg i(vmcore) from=start to=stop
let pixel_uw = 1e6 * supply * (-current - 800e-9)
let bias_uw  = 1e6 * supply * bias_current
let ctia_uw  = 1e6 * supply * (ctia_current - 800e-9)
let core_uw  = 1e6 * supply * core_current
echo "bias_uw = $&bias_uw"
echo "ctia_uw = $&ctia_uw"
echo "core_uw = $&core_uw"
let period = (stop - start) / 4
let width = width_stop - width_start
if (period le 0) or (width le 0) or (width ge period)
  echo "power: no clean spike period in the pixel run"
  quit 1
end
set pixel_power = "$&pixel_uw"
set period_value = "$&period"
set width_value = "$&width"

* counter over four periods of the same SPIKE
alterparam part = 2
alterparam spike_period = {$period_value}
alterparam spike_width = {$width_value}
reset
save v(spike) v(half) v(vdd) i(vdd)
tran 2n 6.5u 0 5n
rusage tranpoints traniter
meas tran start   when v(spike)=v(half) rise=2
meas tran stop    when v(spike)=v(half) rise=6
meas tran current avg i(vdd) from=start to=stop
meas tran supply  avg v(vdd) from=start to=stop
let counter_uw = -1e6 * supply * current
let supply_uw = {$pixel_power} + counter_uw
let period_us = 1e6 * {$period_value}
let width_ns = 1e9 * {$width_value}
echo "pixel_uw = $pixel_power"
echo "counter_uw = $&counter_uw"
echo "supply_uw = $&supply_uw"
echo "period_us = $&period_us"
echo "width_ns = $&width_ns"
.endc
.end

start level and injected charge of a reset for the model
* ==============================================================================
* reset.sp                          OUT before and after one reset, both ranges
* ==============================================================================

.include $ROOT/cells/ctia.spice

* pixel_open is the project's pixel with OUT brought out as a port, written
* by the model bench from cells/pixel.spice.
.include pixel_open.spice

.param rangesel=0 vth=0.75 trigger=2u tstop=2.9u before=0.65

* ------------------------------------------------------------------------------
* Supply, references and pixel
* ------------------------------------------------------------------------------
* No sensor current flows, so OUT holds its level apart from the reset. A
* 60 ns dip of VTH to 0.45 V fires the comparator once, and the one-shot
* resets the integrator with its own edges. OUT waits 100 mV below VTH. The
* level after the reset rises by about 76 uV for each mV that OUT starts
* higher in range L, and the spike runs agree with a start at 0.65 V
* (Design Failure Notes 6.4). VTH starts 0.2 V high and reaches its level
* at 100 ns, so the operating point has the comparator outside its boost
* window. At ss_cold it still converges only through ngspice's transient
* fallback, which the bench does not accept.

Vdd       vdd          0            {vdd}
Vrefsrc   vref_src     0            0.35
Rref      vref_src     vref         1k
Vthsrc    vth_src      0            pwl(0 {vth + 0.2}  50n {vth + 0.2}  100n {vth}
+                                       {trigger} {vth}  {trigger + 1n} 0.45
+                                       {trigger + 60n} 0.45  {trigger + 61n} {vth})
Rth       vth_src      vth          1k
Vrange    range_src    0            dc {vdd*rangesel}
Rrange    range_src    range        1k

Isensor   iin          0            0
Csensor   iin          0            5p
Xpix      vdd 0 iin vref vth range spike out pixel_open

* OUT starts at the level set below and the sensor node at VREF. The OTA's
* inner nodes start off balance and settle with the loop's 0.6 us time
* constant, so the trigger waits 2 us. A DC loop through a resistor in
* place of the initial conditions left range L at ss_cold firing before the
* trigger (Design Failure Notes 6.4).
.ic       v(out)={before} v(iin)=0.35

* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike        0            44f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* One reset a range
* ------------------------------------------------------------------------------
* The run ends 0.7 us after ISO closes. The summing node and the sensor's
* 5 pF are then still settling with the loop's 0.6 us time constant, which
* the bench takes out of OUT through the summing node's level.

foreach rangesel 0 1
  alterparam rangesel = $rangesel
  reset
  save v(out) v(xpix.rst) v(xpix.iso) v(vth) v(vref) v(xpix.xctia.inn)
  tran 1n $&tstop 0 2n
  rusage tranpoints traniter
  wrdata reset_{$rangesel}.txt v(out) v(xpix.rst) v(xpix.iso) v(vth) v(vref) v(xpix.xctia.inn)
end
.endc
.end

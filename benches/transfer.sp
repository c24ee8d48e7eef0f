spike rate against sensor current in both ranges
* ==============================================================================
* transfer.sp                            spike rate at five currents a range
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/pixel.spice

.param isense=10n rangesel=0 sensor_on=3u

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

* The sensor node starts at VREF and its current comes on once the bias is
* up, so no run pays for recovering a sensor charged from 0 V.
Isensor   iin      0        pwl(0 0 {sensor_on} 0 {sensor_on+1n} {isense})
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
* because the bench reads the spike rate and not the count, so the count
* outputs are left open. RESET_N is released with the sensor current.
* The counter is the Verilator model of the RTL, because Icarus's libvvp runs
* once in a process and this deck runs ten transients (Design Failure Notes
* 4.12).

Vframe    frame    0        0
Vresetn   reset_n  0        pwl(0 0 {sensor_on} 0 {sensor_on+1n} {vdd})

Abridge   [reset_n frame spike] [d_reset_n d_frame d_spike] to_digital
* one threshold, so an edge never passes through the unknown state
.model    to_digital adc_bridge(in_low=0.6 in_high=0.6)
Acounter  [d_reset_n d_frame d_spike] [d_ovf d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter_rtl
.model    counter_rtl d_cosim simulation="$ROOT/build/rtl/counter_verilated.so"

.control
set num_threads=1
save v(spike) v(xpix.xctia.inn) v(xpix.out) v(xpix.rst) v(vref)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Each run lasts fourteen periods after the sensor comes on and measures the
* last ten, because the first ramp after power-up can take up to two
* periods. The runs at 70 and 90% last twenty, because at ss_cold their
* period rises over about six periods while the sensor node settles
* (Design Failure Notes 4.13). The maximum step is a fortieth of the
* period, so a slow ramp costs no more timepoints than a fast one.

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
    let period = 1e-13 / ($fraction * 1e-9)
    let periods = 14
    if $fraction >= 70
      let periods = 20
    end
    let stop = 3e-6 + periods * period
    let step = period / 40
    tran 2n $&stop 0 $&step
    rusage tranpoints traniter
    wrdata transfer_{$name}_{$value}.txt v(spike) v(xpix.xctia.inn) v(xpix.out) v(xpix.rst) v(vref)
  end
end
.endc
.end

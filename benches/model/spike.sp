spike period of the whole pixel for the model
* ==============================================================================
* spike.sp                           spike train at one current, counter on
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/pixel.spice

.param isense=90n rangesel=0 sensor_on=20u tstop=32u tmax=27.7n

* ------------------------------------------------------------------------------
* Supply, references and pixel
* ------------------------------------------------------------------------------
* The references come through 1 kohm, the output impedance of a column buffer.

Vdd       vdd          0            pwl(0 0 1u {vdd})
Vrefsrc   vref_src     0            0.35
Rref      vref_src     vref         1k
Vthsrc    vth_src      0            0.75
Rth       vth_src      vth          1k
Vrange    range_src    0            dc {vdd*rangesel}
Rrange    range_src    range        1k

* The sensor node starts at VREF, and its current comes on once the OTA's
* fold-sink gate has settled from power-up.
Isensor   iin          0            pwl(0 0 {sensor_on} 0 {sensor_on + 1n} {isense})
Csensor   iin          0            5p
.ic       v(iin)=0.35
Xpix      vdd 0 iin vref vth range spike pixel

* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike        0            44f

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* The counter runs in d_cosim as in the pixel bench, with FRAME held low, so
* SPIKE carries its real load and ngspice runs at the truncation-error
* tolerance of 1 that it takes in any circuit with an XSPICE device. Without
* such a device the kit's PSP103 devices stop with "timestep too small" in
* runs like these (Design Failure Notes 4.1 and 6.1).

Vframe    frame        0            0
Vresetn   reset_n      0            pwl(0 0 2u 0 2.001u {vdd})
Abridge   [reset_n frame spike] [d_reset_n d_frame d_spike] to_digital
* one threshold, so an edge never passes through the unknown state
.model    to_digital adc_bridge(in_low=0.6 in_high=0.6)
Acounter  [d_reset_n d_frame d_spike] [d_ovf d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter_rtl
.model    counter_rtl d_cosim simulation="ivlng" sim_args=["./counter.vvp"]

.control
set num_threads=1
save v(spike)
tran 5n $&tstop 0 $&tmax
rusage tranpoints traniter
wrdata spike_wave.txt v(spike)
.endc
.end

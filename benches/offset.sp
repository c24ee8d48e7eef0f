swing error of the integrator and comparator, one mismatch sample
* ==============================================================================
* offset.sp                          OTA offset in reset and comparator trip
* ==============================================================================

.include $ROOT/cells/ctia.spice
.include $ROOT/cells/core.spice

* ------------------------------------------------------------------------------
* Supply, references and controls
* ------------------------------------------------------------------------------

Vdd       vdd      0        pwl(0 0 1u {vdd})
Vhalf     half     0        pwl(0 0 1u {vdd/2})
Vrefsrc   vref_src 0        0.35
Rref      vref_src vref     1k
Vthsrc    vth_src  0        0.75
Rth       vth_src  vth      1k

* Integrator held in reset with ISO and RST high and BOOST low, range L, as at
* the end of a reset pulse, where the summing node is sampled.
Vhigh     high     0        pwl(0 0 1u {vdd})
Vlow      low      0        0

* Comparator input from a bench integrator at 5 mV/us. It is held at 0.70 V
* for 10 us and reset there by RST, as the pixel resets OUT, because a held
* input would leave the one-shot firing again and again.
Vstart    start    0        0.70
Vhold     hold     0        pwl(0 {vdd} 10u {vdd} 10.001u 0)
Cramp     inp      0        1p
Iramp     0        inp      5n
XMhold    inp      hold     start    0  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreset   inp      rst      start    0  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias     vdd 0 nb pb nc pc bias
Csensor   iin      0        5p
Xctia     vdd 0 iin vref out low high low high low low nb pb nc pc ctia
Xcore     vdd 0 inp vth spike rst rstb iso isob boost nb core
* counter clock pins, 16 of 2.77 fF in the kit's Liberty
Cspike    spike    0        44f

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* SPIKE clocks the counter as in the product. Its XSPICE devices make ngspice
* run the whole deck at trtol 1 (Design Failure Notes 4.1). FRAME is held low
* because the bench reads the trip and not the count, so the count outputs
* are left open. RESET_N is released at 3 us, once the bias is up.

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
save v(out) v(vref) v(inp) v(vth) v(iso) v(half)
tran 5n 26u 0 50n
rusage tranpoints traniter

* The trip is read where the one-shot opens the isolation switch, which is
* where the pixel ends a ramp. On this slow ramp the comparator output can
* fire the one-shot before it reaches VDD/2.
let ota_out = -1
let reference = -1
let trip_time = -1
meas tran ota_out   avg v(out)  from=8u to=10u
meas tran reference avg v(vref) from=8u to=10u
meas tran trip_time when v(iso)=v(half) rise=1 td=10u
if trip_time < 0
  echo "offset: the one-shot never fired on the ramp"
  quit 1
end
meas tran trip      find v(inp) at=trip_time
meas tran threshold find v(vth) at=trip_time

let ota_offset = ota_out - reference
let comparator_offset = trip - threshold
let swing_error = comparator_offset - ota_offset
let ota_offset_mv = 1000 * ota_offset
let comparator_offset_mv = 1000 * comparator_offset
let swing_error_mv = 1000 * swing_error
echo "ota_offset_mv = $&ota_offset_mv"
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "swing_error_mv = $&swing_error_mv"
.endc
.end

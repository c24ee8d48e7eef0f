reset sequence, re-fire and supply charge of the one-shot
* ==============================================================================
* oneshot.sp                       reset sequence and re-fire of the one-shot
* ==============================================================================

* The core is drawn, so this block bench names the one-shot's schematic itself.
.include $ROOT/cells/oneshot.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The one-shot has a supply of its own, so its charge a cycle is read apart
* from the bias.

Vbias     vdd_bias  0  {vdd}
Vshot     vdd_shot  0  {vdd}
Xbias     vdd_bias 0 nb pb nc pc  bias
Cnb       nb        0  3f

* ------------------------------------------------------------------------------
* Trigger
* ------------------------------------------------------------------------------
* The comparator's output inverter, about 5 kohm with 1 ns edges. A single
* 20 ns pulse comes first, as when the reset pulls OUT back below VTH. TRIG is
* then held high for 4 us, as at power-up or in overload.

Vtrig     trig_source 0  pwl(0 0  1.5u 0  1.501u {vdd}  1.521u {vdd}  1.522u 0
+                            3u 0  3.001u {vdd}  7u {vdd}  7.001u 0)
Rtrig     trig_source trig  5k

Xshot     vdd_shot 0 trig rst rstb iso isob boost spike nb  oneshot

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* gates of the capacitor bank and the OTA with the pixel's wiring: eight reset
* switches (4 um at 0.13 um) and 6 fF, eight dummies and 6 fF, the isolation
* dummy or switch and 4 fF, three boost switches and the boost inverter
* (17.5 um at 0.13 um) and 3 fF, the counter's clock pins and 3 fF

Crst      rst    0  15f
Crstb     rstb   0  10f
Ciso      iso    0  5f
Cisob     isob   0  6f
Cboost    boost  0  40f
Cspike    spike  0  47f

.control
set num_threads=1
save trig rst iso boost spike vdd_shot i(vshot)
tran 1n 7.5u 0 10n
rusage tranpoints traniter

* A stopped transient still leaves its vectors, so the run must reach its end.
let last = time[length(time)-1]
if last < 7.49e-6
  echo "transient stopped at $&last s"
  quit 1
end

let supply = -i(vshot)
meas tran supply_level avg v(vdd_shot) from=0 to=1u
let half = supply_level/2

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each measure starts from -1 and keeps it if it fails.

let trig_rise = -1
let iso_rise = -1
let rst_rise = -1
let boost_rise = -1
let boost_fall = -1
let rst_fall = -1
let iso_fall = -1
let trig_fall = -1
let rst_second = -1
let rst_third = -1
let spike_rise = -1
let spike_fall = -1
let charge = -1
let spike_count = -1
meas tran trig_rise  when v(trig)=$&half  rise=1 from=1.4u
meas tran iso_rise   when v(iso)=$&half   rise=1 from=1.4u
meas tran rst_rise   when v(rst)=$&half   rise=1 from=1.4u
meas tran boost_rise when v(boost)=$&half rise=1 from=1.4u
meas tran boost_fall when v(boost)=$&half fall=1 from=1.4u
meas tran rst_fall   when v(rst)=$&half   fall=1 from=1.4u
meas tran iso_fall   when v(iso)=$&half   fall=1 from=1.4u
meas tran trig_fall  when v(trig)=$&half  fall=1 from=1.4u
meas tran spike_rise when v(spike)=$&half rise=1 from=1.4u
meas tran spike_fall when v(spike)=$&half fall=1 from=1.4u
meas tran rst_second when v(rst)=$&half   rise=2 from=2.9u
meas tran rst_third  when v(rst)=$&half   rise=3 from=2.9u
meas tran charge     integ supply from=1.45u to=2.45u

* one SPIKE a firing, none from the single trigger's fall
let spike_count = 0
let level = v(spike)
let index = 1
let length_time = length(time)
while index < length_time
  if level[index] > half
    if level[index-1] <= half
      let spike_count = spike_count + 1
    end
  end
  let index = index + 1
end

let failed = 0
foreach name trig_rise iso_rise rst_rise boost_rise boost_fall rst_fall iso_fall trig_fall spike_rise spike_fall rst_second rst_third charge spike_count
  if $name < 0
    echo "measure $name failed: the one-shot did not run its sequence"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let trig_to_iso_ns       = (iso_rise - trig_rise)*1e9
let iso_to_rst_ns        = (rst_rise - iso_rise)*1e9
let rst_to_boost_ns      = (boost_rise - rst_rise)*1e9
let boost_ns             = (boost_fall - boost_rise)*1e9
let boost_to_rst_fall_ns = (rst_fall - boost_fall)*1e9
let pulse_ns             = (rst_fall - rst_rise)*1e9
let rst_to_iso_ns        = (iso_fall - rst_fall)*1e9
let iso_open_ns          = (iso_fall - iso_rise)*1e9
let spike_ns             = (spike_fall - spike_rise)*1e9
let refire_ns            = (rst_third - rst_second)*1e9
let charge_fc            = charge*1e15
let timepoints           = length(time)

echo "trig_to_iso_ns = $&trig_to_iso_ns"
echo "iso_to_rst_ns = $&iso_to_rst_ns"
echo "rst_to_boost_ns = $&rst_to_boost_ns"
echo "boost_ns = $&boost_ns"
echo "boost_to_rst_fall_ns = $&boost_to_rst_fall_ns"
echo "pulse_ns = $&pulse_ns"
echo "rst_to_iso_ns = $&rst_to_iso_ns"
echo "iso_open_ns = $&iso_open_ns"
echo "spike_ns = $&spike_ns"
echo "refire_ns = $&refire_ns"
echo "charge_fc = $&charge_fc"
echo "spike_count = $&spike_count"
echo "timepoints = $&timepoints"
.endc

.end

comparator delay, trip point, dynamic tail current and one-shot timing of the spike core
* ==============================================================================
* comparator.sp                 comparator delay, trip point and one-shot timing
* ==============================================================================

* The bias cell is named here for the core's own configuration, which lists
* only the core.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/core.spice

.param vth=0.75

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The core has a supply of its own, so its current is read apart from the bias.
* With the one-shot idle that current is the comparator's and the one-shot's
* leakage.

Vbias     vdd_bias  0  {vdd}
Vcore     vdd_core  0  {vdd}
Xbias     vdd_bias 0 nb pb nc pc  bias

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP rests at 0.35 V, waits at VTH - 100 mV, steps to VTH + 10 mV and is
* released after three one-shot periods. Two full-scale ramps of range L
* follow (0.4 V/us), each running on to VTH + 20 mV and dropped back to
* 0.35 V 50 ns after VTH, about where the reset would take OUT down. A slow
* ramp of 10 mV/us from VTH - 20 mV ends the run, released 300 ns after VTH
* to limit the one-shot's re-firing.

Vinp      inp_source 0  pwl(0 0.35  2u 0.35  2.001u {vth-0.1}  3u {vth-0.1}
+                          3.001u {vth+0.01}  3.5u {vth+0.01}  3.501u 0.35
+                          3.6u 0.35  4.65u {vth+0.02}  4.655u 0.35
+                          5.705u {vth+0.02}  5.71u 0.35
+                          5.8u 0.35  5.801u {vth-0.02}  6u {vth-0.02}
+                          8.3u {vth+0.003}  8.305u 0.35  8.4u 0.35)
Rinp      inp_source inp  1k
Vinn      inn_source 0  {vth}
Rinn      inn_source inn  5k

Xcore     vdd_core 0 inp inn spike rst rstb iso isob boost nb  core

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* eight reset switches with the range switches, the isolation switch, two
* OTA gates and the counter's 16 clock pins

Crst      rst    0  30f
Crstb     rstb   0  30f
Ciso      iso    0  10f
Cisob     isob   0  10f
Cboost    boost  0  5f
Cspike    spike  0  44f

.control
set num_threads=1
save inp inn_source vdd_core rst iso boost spike xcore.decision i(vcore)
tran 5n 8.4u 0 2n

let supply = -i(vcore)
let timepoints = length(time)
meas tran supply_level avg v(vdd_core) from=0 to=1u
meas tran threshold    avg v(inn_source) from=0 to=1u
let half = supply_level/2
let approach = threshold - 0.1

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each measure starts from -1 and keeps it if it fails.

let rest = -1
let boosted = -1
let cross_step = -1
let fire_step = -1
let iso_rise = -1
let rst_rise = -1
let rst_fall = -1
let iso_fall = -1
let rst_second = -1
let rst_third = -1
let near_ramp = -1
let cross_ramp = -1
let fire_ramp = -1
let charge = -1
let fire_slow = -1
meas tran rest       avg supply from=1.5u to=2u
meas tran boosted    avg supply from=2.5u to=3u
meas tran cross_step when v(inp)=$&threshold rise=1 from=2.9u
meas tran fire_step  when v(xcore.decision)=$&half rise=1 from=2.9u
meas tran iso_rise   when v(iso)=$&half rise=1 from=2.9u
meas tran rst_rise   when v(rst)=$&half rise=1 from=2.9u
meas tran rst_fall   when v(rst)=$&half fall=1 from=2.9u
meas tran iso_fall   when v(iso)=$&half fall=1 from=2.9u
meas tran rst_second when v(rst)=$&half rise=2 from=2.9u
meas tran rst_third  when v(rst)=$&half rise=3 from=2.9u
meas tran near_ramp  when v(inp)=$&approach rise=1 from=4.7u
meas tran cross_ramp when v(inp)=$&threshold rise=1 from=4.7u
meas tran fire_ramp  when v(xcore.decision)=$&half rise=1 from=4.7u
meas tran charge     integ supply from=4.655u to=5.71u
meas tran fire_slow  when v(xcore.decision)=$&half rise=1 from=6u

let failed = 0
foreach name rest boosted cross_step fire_step iso_rise rst_rise rst_fall iso_fall rst_second rst_third near_ramp cross_ramp fire_ramp charge fire_slow
  if $name < 0
    echo "measure $name failed: the comparator or the one-shot did not switch"
    let failed = 1
  end
end
if fire_ramp > 5.71e-6
  echo "measure fire_ramp failed: no decision before the fast ramp was released"
  let failed = 1
end
if fire_slow > 8.3e-6
  echo "measure fire_slow failed: no decision before the slow ramp was released"
  let failed = 1
end
if failed > 0
  quit 1
end

* ------------------------------------------------------------------------------
* Trip points and boost on the ramp
* ------------------------------------------------------------------------------
* INP and the supply are read at the measured instants, so a failed read keeps
* the preset and is caught.

let trip_fast = -1
let trip_slow = -1
let ramp_boost = -1
meas tran trip_fast  find v(inp) at=$&fire_ramp
meas tran trip_slow  find v(inp) at=$&fire_slow
meas tran ramp_boost find supply at=$&near_ramp
foreach name trip_fast trip_slow ramp_boost
  if $name < 0
    echo "measure $name failed: no value at the measured instant"
    quit 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let delay_ns      = (fire_step - cross_step)*1e9
let ramp_delay_ns = (fire_ramp - cross_ramp)*1e9
let trip_fast_mv  = (trip_fast - threshold)*1e3
let trip_slow_mv  = (trip_slow - threshold)*1e3
let rest_ua       = rest*1e6
let boost_ua      = boosted*1e6
let ramp_boost_ua = ramp_boost*1e6
let pulse_ns      = (rst_fall - rst_rise)*1e9
let gap_rise_ns   = (rst_rise - iso_rise)*1e9
let gap_fall_ns   = (iso_fall - rst_fall)*1e9
let iso_delay_ns  = (iso_rise - fire_step)*1e9
let mean_ua       = charge/1.055e-6*1e6

echo "delay_ns = $&delay_ns"
echo "ramp_delay_ns = $&ramp_delay_ns"
echo "trip_fast_mv = $&trip_fast_mv"
echo "trip_slow_mv = $&trip_slow_mv"
echo "rest_ua = $&rest_ua"
echo "boost_ua = $&boost_ua"
echo "ramp_boost_ua = $&ramp_boost_ua"
echo "pulse_ns = $&pulse_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "iso_delay_ns = $&iso_delay_ns"
echo "mean_ua = $&mean_ua"

* ------------------------------------------------------------------------------
* One-shot sequence
* ------------------------------------------------------------------------------
* The step holds the decision high for 0.5 us, so the one-shot fires again
* within it only if its pulse and hold-off together are shorter. A second
* pulse after the first ramp has started at 3.6 us is that ramp's, and no
* re-fire period is printed then.

let boost_rise = -1
let boost_fall = -1
meas tran boost_rise when v(boost)=$&half rise=1 from=2.9u
meas tran boost_fall when v(boost)=$&half fall=1 from=2.9u
foreach name boost_rise boost_fall
  if $name < 0
    echo "measure $name failed: the one-shot raised no boost"
    quit 1
  end
end

let boost_lag_ns  = (boost_rise - rst_rise)*1e9
let boost_lead_ns = (rst_fall - boost_fall)*1e9
let boost_ns      = (boost_fall - boost_rise)*1e9
let iso_open_ns   = (iso_fall - iso_rise)*1e9
echo "boost_lag_ns = $&boost_lag_ns"
echo "boost_lead_ns = $&boost_lead_ns"
echo "boost_ns = $&boost_ns"
echo "iso_open_ns = $&iso_open_ns"
if rst_second < 3.6e-6
  let refire_ns = (rst_second - rst_rise)*1e9
  echo "refire_ns = $&refire_ns"
else
  echo "no re-fire while the step held the decision high"
end

* one SPIKE for each of the two fast ramps
let spikes = 0
let level = v(spike)
let index = 1
while index < length(time)
  if time[index] > 4.5e-6
    if time[index] < 5.8e-6
      if level[index] > half
        if level[index-1] <= half
          let spikes = spikes + 1
        end
      end
    end
  end
  let index = index + 1
end
echo "ramp_spikes = $&spikes"
echo "timepoints = $&timepoints"
rusage tranpoints traniter
.endc

.end

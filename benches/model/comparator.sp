comparator trip point, delay and one-shot timing for the model
* ==============================================================================
* comparator.sp                trip point under two ramps, CMP to ISO, re-fire
* ==============================================================================

.param vth=0.75 slope_fast=0.4e6 slope_slow=1e4 fast=1

* ------------------------------------------------------------------------------
* Supply, bias and threshold
* ------------------------------------------------------------------------------
* VTH comes through 1 kohm, as in the pixel benches.

Vdd       vdd          0            {vdd}
Xbias     vdd 0 nb pb nc pc bias
Vthsrc    vth_src      0            {vth}
Rth       vth_src      vth          1k

* ------------------------------------------------------------------------------
* Input ramps
* ------------------------------------------------------------------------------
* Two sources in series, one for each run. With fast=1 INP steps to
* VTH - 150 mV, ramps at the full-scale range-L slope to VTH + 20 mV and is
* held there, so the one-shot fires again after its hold-off, and is
* released at 1.7 us. With fast=0 INP steps to VTH - 20 mV, waits 0.2 us for
* the boost and ramps at the slow slope. That run ends 2.3 us into the ramp,
* at VTH + 3 mV with the 10 mV/us slope.

Vfast     inp_fast     0            pwl(0 0.35  0.3u 0.35
+                                       0.301u {0.35 + fast*(vth - 0.5)}
+                                       {0.301e-6 + 0.17/slope_fast} {0.35 + fast*(vth - 0.33)}
+                                       1.7u {0.35 + fast*(vth - 0.33)}  1.705u 0.35)
Vslow     inp_source   inp_fast     pwl(0 0  0.3u 0
+                                       0.301u {(1 - fast)*(vth - 0.37)}
+                                       0.5u {(1 - fast)*(vth - 0.37)}
+                                       {0.5e-6 + 0.025/slope_slow} {(1 - fast)*(vth - 0.345)})
Rinp      inp_source   inp          1k

Xcore     vdd 0 inp vth spike rst rstb iso isob boost nb  core

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* eight reset switches with the range switches, the isolation switch, two
* OTA gates and the counter's 16 clock pins

Crst      rst          0            30f
Crstb     rstb         0            30f
Ciso      iso          0            10f
Cisob     isob         0            10f
Cboost    boost        0            5f
Cspike    spike        0            44f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Full-scale ramp and re-fire
* ------------------------------------------------------------------------------
* The one-shot's timing follows the maximum step above 2 ns.

alterparam fast = 1
reset
save v(inp) v(vth) v(xcore.decision) v(iso) v(rst)
tran 1n 1.8u 0 2n
rusage tranpoints traniter
wrdata comparator_fast.txt v(inp) v(vth) v(xcore.decision) v(iso) v(rst)

* ------------------------------------------------------------------------------
* Slow ramp
* ------------------------------------------------------------------------------

alterparam fast = 0
reset
save v(inp) v(vth) v(xcore.decision) v(iso) v(rst)
tran 1n 2.8u 0 10n
rusage tranpoints traniter
wrdata comparator_slow.txt v(inp) v(vth) v(xcore.decision) v(iso) v(rst)
.endc
.end

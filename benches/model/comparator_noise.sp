comparator noise at its trip point for the model
* ==============================================================================
* comparator_noise.sp                   input noise of the comparator at VTH
* ==============================================================================

.param vth=0.75 trip=0

* ------------------------------------------------------------------------------
* Supply, bias, threshold and input
* ------------------------------------------------------------------------------
* INP is held 0.5 mV below the trip point of the slow ramp, where the first
* stage is near balance and its tail boosted, as while OUT crosses VTH. At
* the trip point itself the operating point converged only through ngspice's
* transient fallback.

Vdd       vdd          0            {vdd}
Xbias     vdd 0 nb pb nc pc bias
Vthsrc    vth_src      0            {vth}
Rth       vth_src      vth          1k
Vinp      inp_source   0            dc {vth + trip - 0.5e-3} ac 1
Rinp      inp_source   inp          1k

Xcore     vdd 0 inp vth spike rst rstb iso isob boost nb  core

Crst      rst          0            30f
Crstb     rstb         0            30f
Ciso      iso          0            10f
Cisob     isob         0            10f
Cboost    boost        0            5f
Cspike    spike        0            44f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* First-stage output noise and gain
* ------------------------------------------------------------------------------
* The output is the first stage, whose gain divides the noise of the stages
* after it. Its spectrum over its gain is the comparator's own input noise.

save all
noise v($first_stage) Vinp dec 20 1 1e9
setplot previous
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
.end

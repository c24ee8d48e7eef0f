CTIA loop gain by double injection at the OTA output
* ==============================================================================
* loop.sp                       CTIA phase margin in ranges L, H and reset
* ==============================================================================
* The loop is opened between the OTA output (oa) and the bank and comparator
* (ob) by a series voltage and a shunt current injection, in two runs on the
* same operating point. Middlebrook's result T = (Tv*Ti - 1)/(Tv + Ti + 2) then
* holds with both sides loaded as in the pixel. The integrator is built from
* ota and capbank with the wire loads of ctia, because ctia closes the loop
* inside itself.
*
* Each case is a small circuit of its own, chosen by the parameters below and
* solved alone: an operating point that holds two copies or more, each with
* its own bias cell, does not converge at ss_cold.

.param measure_gain=0 range_level=0 reset_level=0 boost_level=0 isense=50n
.param vinject=1 iinject=0 vsupply=0

Vdd       vdd          0            dc {vdd} ac {vsupply}

.if (measure_gain == 0)

* ------------------------------------------------------------------------------
* Logic levels
* ------------------------------------------------------------------------------

Vrange    range        0            {vdd*range_level}
Vrst      rst          0            {vdd*reset_level}
Vrstb     rstb         0            {vdd*(1 - reset_level)}
Viso      iso          0            {vdd*reset_level}
Visob     isob         0            {vdd*(1 - reset_level)}
Vboost    boost        0            {vdd*boost_level}

* ------------------------------------------------------------------------------
* Integrator with its own bias, sensor capacitance and comparator input
* ------------------------------------------------------------------------------

Xbias     vdd 0 nb pb nc pc bias
Vref      vref_source  0            0.35
Rref      vref_source  vref         5k
Vth       vth_source   0            0.75
Rth       vth_source   vth          5k

Xota      vdd 0 vref inn oa boost rstb nb pb nc pc ota
Xbank     iin inn ob vref range rst rstb iso isob vdd 0 capbank
XCwi      inn          0            cparasitic c=40f
XCwo      ob           0            cparasitic c=10f
XCwnb     nb           0            cparasitic c=5f
XCwpb     pb           0            cparasitic c=5f
XCwnc     nc           0            cparasitic c=5f
XCwpc     pc           0            cparasitic c=5f

* comparator input replica: the main pair and the offset sense device on INP
XMc1      vdd ob  ctail 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2      vdd vth ctail 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ictail    ctail        0            0.4u
XMc3      vdd ob  csense 0 sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
Icsense   csense       0            0.2u

* sensor capacitance
Cs        iin          0            5p

* injection
Vinject   ob           oa           dc 0 ac {vinject}
Iinject   0            ob           dc 0 ac {iinject}

.if (reset_level == 0)

* ------------------------------------------------------------------------------
* Range L or H, isolation switch closed
* ------------------------------------------------------------------------------
* A 0.2 V source behind a huge inductor carries the sensor current from OUT to
* the summing node at DC, so OUT rests mid-ramp. It is open above 1 Hz.

Vhold     ob           hold         0.2
Lhold     hold         inn          1e9
Isens     iin          0            {isense}

.else

* ------------------------------------------------------------------------------
* Reset, boost on, sensor isolated
* ------------------------------------------------------------------------------
* The sensor node is held near VREF at DC, as it is during a short pulse.

Vhold     hold         0            0.35
Lhold     hold         iin          1e9

.endif

.else

* ------------------------------------------------------------------------------
* Open-loop gain of the OTA at the range L operating point
* ------------------------------------------------------------------------------

Xbiasg    vdd 0 nbg pbg ncg pcg bias
Vrefg     vrefg        0            0.35
Xotag     vdd 0 vrefg inng outg 0 vdd nbg pbg ncg pcg ota
Vdcg      outg         dcg          0.2
Ldcg      dcg          inng         1e9
Cacg      inng         acg          1
Vacg      acg          0            dc 0 ac 1
Iloadg    outg         0            50n
Cloadg    outg         0            0.3p

.endif

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Loop gain, one case at a time
* ------------------------------------------------------------------------------
* A reset clears the saved vectors and a run opens a new plot, so each case
* saves again, reads its voltage run through the plot's name and keeps its
* results in variables.

alterparam measure_gain = 0
foreach index 1 2 3 4 5 6
  if $index = 1
    set case = l
    alterparam range_level = 0
    alterparam reset_level = 0
    alterparam isense = 50n
  end
  if $index = 2
    set case = h
    alterparam range_level = 1
    alterparam reset_level = 0
    alterparam isense = 400n
  end
  if $index = 3
    set case = reset_l
    alterparam range_level = 0
    alterparam reset_level = 1
    alterparam boost_level = 1
  end
  if $index = 4
    set case = reset_h
    alterparam range_level = 1
    alterparam reset_level = 1
    alterparam boost_level = 1
  end
  if $index = 5
    set case = settle_l
    alterparam range_level = 0
    alterparam reset_level = 1
    alterparam boost_level = 0
  end
  if $index = 6
    set case = settle_h
    alterparam range_level = 1
    alterparam reset_level = 1
    alterparam boost_level = 0
  end

  * series voltage injection
  alterparam vinject = 1
  alterparam iinject = 0
  reset
  save v(oa) v(ob)
  ac dec 40 0.1 1e9
  let tv = -v(oa)/v(ob)
  set voltage_plot = $curplot

  * shunt current injection
  alterparam vinject = 0
  alterparam iinject = 1
  reset
  save i(vinject)
  ac dec 40 0.1 1e9
  let ti = i(vinject)/(1 - i(vinject))
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)

  * A failed measure keeps its preset, which marks the case as failed.
  let crossover = -1
  let phase = 1000
  meas ac crossover when loop_mag=1 fall=last
  if crossover > 0
    meas ac phase find loop_phase at=$&crossover
  end
  if phase < 1000
    let margin = 180 + phase
    set crossover_{$case} = "$&crossover"
    set margin_{$case} = "$&margin"
  else
    echo "no unity crossing or no phase in case $case"
    set failed = 1
  end

  * supply rejection at 10 MHz with the loop closed
  if $index < 3
    alterparam iinject = 0
    alterparam vsupply = 1
    reset
    save v(ob) v(inn)
    ac dec 10 1e6 1e8
    let out_db = -1000
    let inn_db = -1000
    let out_gain = db(mag(v(ob)))
    let inn_gain = db(mag(v(inn)))
    meas ac out_db find out_gain at=10e6
    meas ac inn_db find inn_gain at=10e6
    alterparam vsupply = 0
    if out_db > -1000 and inn_db > -1000
      let out_rejection = -out_db
      let inn_rejection = -inn_db
      set psrr_out_{$case} = "$&out_rejection"
      set psrr_inn_{$case} = "$&inn_rejection"
    else
      echo "no supply rejection in case $case"
      set failed = 1
    end
  end
end

* ------------------------------------------------------------------------------
* Leakage onto the summing node
* ------------------------------------------------------------------------------
* With no sensor current the hold path carries only what leaks off IIN and INN,
* the clamp diode included. ngspice's gmin across every junction adds about
* 1 pA a volt to this figure.

alterparam range_level = 0
alterparam reset_level = 0
alterparam boost_level = 0
alterparam isense = 0
reset
save i(vhold)
op
let leakage_pa = i(vhold)*1e12
set leakage = "$&leakage_pa"

* ------------------------------------------------------------------------------
* Open-loop gain
* ------------------------------------------------------------------------------

alterparam measure_gain = 1
reset
save v(outg) v(inng)
ac dec 40 0.1 1e9
let gain_db = db(mag(v(outg)/v(inng)))
let dc_gain = -1000
meas ac dc_gain find gain_db at=0.1
if dc_gain > -1000
  set open_loop_gain = "$&dc_gain"
else
  echo "no open-loop gain"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Input-referred noise
* ------------------------------------------------------------------------------
* The white floor is the lowest density from 100 kHz to 10 MHz, above the
* flicker corner and below the second pole. The run leaves the spectrum one
* plot behind the integrated noise, and 1 kHz is its fortieth point.

save all
noise v(outg) Vacg dec 20 10 1e8
setplot previous
let density = inoise_spectrum*1e9
let at_1khz = density[40]
let band = density[80,120]
let floor = vecmin(band)
if at_1khz > 0 and floor > 0
  set noise_1khz = "$&at_1khz"
  set noise_white = "$&floor"
else
  echo "no noise density"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Only figures whose measures ran are printed, and a failed case fails the run.

if $?open_loop_gain
  echo "dc_gain_db = $open_loop_gain"
end
if $?margin_l
  echo "crossover_l_hz = $crossover_l"
  echo "pm_l_deg = $margin_l"
end
if $?margin_h
  echo "crossover_h_hz = $crossover_h"
  echo "pm_h_deg = $margin_h"
end
if $?margin_reset_l
  echo "crossover_reset_l_hz = $crossover_reset_l"
  echo "pm_reset_l = $margin_reset_l"
end
if $?margin_reset_h
  echo "crossover_reset_h_hz = $crossover_reset_h"
  echo "pm_reset_h = $margin_reset_h"
end
if $?margin_settle_l
  echo "crossover_settle_l_hz = $crossover_settle_l"
  echo "pm_settle_l = $margin_settle_l"
end
if $?margin_settle_h
  echo "crossover_settle_h_hz = $crossover_settle_h"
  echo "pm_settle_h = $margin_settle_h"
end
if $?psrr_out_l
  echo "psrr_out_l_db = $psrr_out_l"
  echo "psrr_inn_l_db = $psrr_inn_l"
  echo "psrr_out_h_db = $psrr_out_h"
  echo "psrr_inn_h_db = $psrr_inn_h"
end
if $?noise_1khz
  echo "noise_1khz_nv = $noise_1khz"
  echo "noise_white_nv = $noise_white"
end
if $?leakage
  echo "leakage_inn_pa = $leakage"
end
if $?failed
  quit 1
end
set margin_reset = $margin_reset_l
if $margin_reset_h < $margin_reset
  set margin_reset = $margin_reset_h
end
if $margin_settle_l < $margin_reset
  set margin_reset = $margin_settle_l
end
if $margin_settle_h < $margin_reset
  set margin_reset = $margin_settle_h
end
echo "pm_reset_deg = $margin_reset"
.endc
.end

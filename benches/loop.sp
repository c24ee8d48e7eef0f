CTIA loop gain by double injection at the OTA output
* ==============================================================================
* loop.sp                       CTIA phase margin in ranges L, H and reset
* ==============================================================================
* The loop is opened between the OTA output (oa) and the bank and comparator
* (ob) by a series voltage and a shunt current injection in two identical
* copies. Middlebrook's result T = (Tv*Ti - 1)/(Tv + Ti + 2) then holds with
* both sides loaded as in the pixel. The copies are built from ota and capbank
* with the wire loads of ctia, because ctia closes the loop inside itself.

* ------------------------------------------------------------------------------
* One integrator with its own bias, sensor capacitance and comparator input
* ------------------------------------------------------------------------------

.subckt half vdd oa ob inn iin range rst rstb iso isob boost
Xbias     vdd 0 nb pb nc pc bias
Vref      vref_source 0 0.35
Rref      vref_source vref 5k
Vth       vth_source 0 0.75
Rth       vth_source vth 5k

Xota      vdd 0 vref inn oa boost nb pb nc pc ota
Xbank     iin inn ob vref range rst rstb iso isob vdd 0 capbank
XCwi      inn 0 cparasitic c=40f
XCwo      ob  0 cparasitic c=10f
XCwnb     nb  0 cparasitic c=5f
XCwpb     pb  0 cparasitic c=5f
XCwnc     nc  0 cparasitic c=5f
XCwpc     pc  0 cparasitic c=5f

* comparator input pair replica
XMc1      vdd ob  ctail 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2      vdd vth ctail 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ictail    ctail 0 0.4u

* sensor capacitance
Cs        iin 0 5p
.ends half

* ------------------------------------------------------------------------------
* Supply and logic levels
* ------------------------------------------------------------------------------

Vdd       vdd 0 {vdd}
Vhigh     high 0 {vdd}
Vlow      low 0 0

* ------------------------------------------------------------------------------
* Range L and range H at half scale, isolation switch closed
* ------------------------------------------------------------------------------
* A 0.2 V source behind a huge inductor carries the sensor current from OUT to
* the summing node at DC, so OUT rests mid-ramp. It is open above 1 Hz.

Xlv       vdd oa_lv ob_lv inn_lv iin_lv low low high low high low half
Vinj_lv   ob_lv oa_lv dc 0 ac 1
Iinj_lv   0 ob_lv dc 0 ac 0
Vdc_lv    ob_lv dc_lv 0.2
Ldc_lv    dc_lv inn_lv 1e9
Isens_lv  iin_lv 0 50n

Xli       vdd oa_li ob_li inn_li iin_li low low high low high low half
Vinj_li   ob_li oa_li dc 0 ac 0
Iinj_li   0 ob_li dc 0 ac 1
Vdc_li    ob_li dc_li 0.2
Ldc_li    dc_li inn_li 1e9
Isens_li  iin_li 0 50n

Xhv       vdd oa_hv ob_hv inn_hv iin_hv high low high low high low half
Vinj_hv   ob_hv oa_hv dc 0 ac 1
Iinj_hv   0 ob_hv dc 0 ac 0
Vdc_hv    ob_hv dc_hv 0.2
Ldc_hv    dc_hv inn_hv 1e9
Isens_hv  iin_hv 0 400n

Xhi       vdd oa_hi ob_hi inn_hi iin_hi high low high low high low half
Vinj_hi   ob_hi oa_hi dc 0 ac 0
Iinj_hi   0 ob_hi dc 0 ac 1
Vdc_hi    ob_hi dc_hi 0.2
Ldc_hi    dc_hi inn_hi 1e9
Isens_hi  iin_hi 0 400n

* ------------------------------------------------------------------------------
* Reset in both ranges, boost on, sensor isolated
* ------------------------------------------------------------------------------
* The sensor node is held near VREF at DC, as it is during a short pulse.

Xrlv      vdd oa_rlv ob_rlv inn_rlv iin_rlv low high low high low high half
Vinj_rlv  ob_rlv oa_rlv dc 0 ac 1
Iinj_rlv  0 ob_rlv dc 0 ac 0
Vhold_rlv hold_rlv 0 0.35
Lhold_rlv hold_rlv iin_rlv 1e9

Xrli      vdd oa_rli ob_rli inn_rli iin_rli low high low high low high half
Vinj_rli  ob_rli oa_rli dc 0 ac 0
Iinj_rli  0 ob_rli dc 0 ac 1
Vhold_rli hold_rli 0 0.35
Lhold_rli hold_rli iin_rli 1e9

Xrhv      vdd oa_rhv ob_rhv inn_rhv iin_rhv high high low high low high half
Vinj_rhv  ob_rhv oa_rhv dc 0 ac 1
Iinj_rhv  0 ob_rhv dc 0 ac 0
Vhold_rhv hold_rhv 0 0.35
Lhold_rhv hold_rhv iin_rhv 1e9

Xrhi      vdd oa_rhi ob_rhi inn_rhi iin_rhi high high low high low high half
Vinj_rhi  ob_rhi oa_rhi dc 0 ac 0
Iinj_rhi  0 ob_rhi dc 0 ac 1
Vhold_rhi hold_rhi 0 0.35
Lhold_rhi hold_rhi iin_rhi 1e9

* ------------------------------------------------------------------------------
* Open-loop gain of the OTA at the range L operating point
* ------------------------------------------------------------------------------

Xbiasg    vdd 0 nbg pbg ncg pcg bias
Vrefg     vrefg 0 0.35
Xotag     vdd 0 vrefg inng outg low nbg pbg ncg pcg ota
Vdcg      outg dcg 0.2
Ldcg      dcg inng 1e9
Cacg      inng acg 1
Vacg      acg 0 dc 0 ac 1
Iloadg    outg 0 50n
Cloadg    outg 0 0.3p

.control
set num_threads=1
save v(oa_lv) v(ob_lv) i(vinj_li) v(oa_hv) v(ob_hv) i(vinj_hi)
+ v(oa_rlv) v(ob_rlv) i(vinj_rli) v(oa_rhv) v(ob_rhv) i(vinj_rhi) v(outg) v(inng)
ac dec 40 0.1 1e9

let tl = -v(oa_lv)/v(ob_lv)
let il = i(vinj_li)/(1 - i(vinj_li))
let loop_l = (tl*il - 1)/(tl + il + 2)
let th = -v(oa_hv)/v(ob_hv)
let ih = i(vinj_hi)/(1 - i(vinj_hi))
let loop_h = (th*ih - 1)/(th + ih + 2)
let trl = -v(oa_rlv)/v(ob_rlv)
let irl = i(vinj_rli)/(1 - i(vinj_rli))
let loop_rl = (trl*irl - 1)/(trl + irl + 2)
let trh = -v(oa_rhv)/v(ob_rhv)
let irh = i(vinj_rhi)/(1 - i(vinj_rhi))
let loop_rh = (trh*irh - 1)/(trh + irh + 2)

let mag_l  = mag(loop_l)
let mag_h  = mag(loop_h)
let mag_rl = mag(loop_rl)
let mag_rh = mag(loop_rh)
let ph_l  = 180/pi*cph(loop_l)
let ph_h  = 180/pi*cph(loop_h)
let ph_rl = 180/pi*cph(loop_rl)
let ph_rh = 180/pi*cph(loop_rh)

* A missing crossing leaves the preset, which no limit passes.
let fc_l = -1
let fc_h = -1
let fc_rl = -1
let fc_rh = -1
meas ac fc_l  when mag_l=1  fall=last
meas ac fc_h  when mag_h=1  fall=last
meas ac fc_rl when mag_rl=1 fall=last
meas ac fc_rh when mag_rh=1 fall=last

let pm_l = -999
let pm_h = -999
let pm_rl = -999
let pm_rh = -999
if fc_l > 0
  meas ac at_l find ph_l at=$&fc_l
  let pm_l = 180 + at_l
else
  echo "no unity crossing in range L"
end
if fc_h > 0
  meas ac at_h find ph_h at=$&fc_h
  let pm_h = 180 + at_h
else
  echo "no unity crossing in range H"
end
if fc_rl > 0
  meas ac at_rl find ph_rl at=$&fc_rl
  let pm_rl = 180 + at_rl
else
  echo "no unity crossing in reset, range L"
end
if fc_rh > 0
  meas ac at_rh find ph_rh at=$&fc_rh
  let pm_rh = 180 + at_rh
else
  echo "no unity crossing in reset, range H"
end
let pm_reset = pm_rl
if pm_rh < pm_rl
  let pm_reset = pm_rh
end

let gain_db = db(mag(v(outg)/v(inng)))
let dc_gain = -999
meas ac dc_gain find gain_db at=0.1

echo "crossover_l_hz = $&fc_l"
echo "crossover_h_hz = $&fc_h"
echo "crossover_reset_l_hz = $&fc_rl"
echo "crossover_reset_h_hz = $&fc_rh"
echo "pm_reset_l = $&pm_rl"
echo "pm_reset_h = $&pm_rh"
echo "pm_l_deg = $&pm_l"
echo "pm_h_deg = $&pm_h"
echo "pm_reset_deg = $&pm_reset"
echo "dc_gain_db = $&dc_gain"
.endc
.end

start-up of the bias generator at a 1 us and a 1 ms supply ramp
* ==============================================================================
* startup.sp                          bias start-up at fast and slow ramps
* ==============================================================================

.param tramp=1u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The bias cell has a supply source of its own, so its current is read apart
* from the loads. Readout drains sit at half the supply.

Vcore   vdd_core 0  pwl(0 0 {tramp} {vdd})
Vload   vdd_load 0  pwl(0 0 {tramp} {vdd})
Vhalf   half     0  pwl(0 0 {tramp} {vdd/2})

Xdut    vdd_core 0 nb pb nc pc bias

* ------------------------------------------------------------------------------
* Unit readouts
* ------------------------------------------------------------------------------

XMRN    rn    nb    0         0         sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vrn     half  rn    0
XMRP    rp    pb    vdd_load  vdd_load  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vrp     rp    half  0

* cascodes at unit density, the tallest VGS a user stacks
XMRNS   rnx   nb    0         0         sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNC   rnc   nc    rnx       0         sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vrnc    half  rnc   0
XMRPS   rpx   pb    vdd_load  vdd_load  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRPC   rpc   pc    rpx       vdd_load  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vrpc    rpc   half  0

* ------------------------------------------------------------------------------
* Pixel loads
* ------------------------------------------------------------------------------
* With the readouts, 30 um^2 of gate on NB, 20 um^2 on PB, 5 um^2 on NC and
* 7 um^2 on PC.

XMLN    lnx   nb    0         0         sg13_lv_nmos w=13u l=2u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMLNC   half  nc    lnx       0         sg13_lv_nmos w=3u  l=1u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMLP    lpx   pb    vdd_load  vdd_load  sg13_lv_pmos w=6u  l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMLPC   half  pc    lpx       vdd_load  sg13_lv_pmos w=3u  l=1u as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* line wiring across the pixel
XCLN    nb    0     cparasitic c=20f
XCLP    pb    0     cparasitic c=20f
XCLNC   nc    0     cparasitic c=10f
XCLPC   pc    0     cparasitic c=10f

.control
set num_threads=1
save vrn#branch vrp#branch vrnc#branch vrpc#branch vcore#branch
+ @n.xdut.xmsi.nsg13_lv_pmos[ids] @n.xdut.xmsc.nsg13_lv_pmos[ids]

* ------------------------------------------------------------------------------
* Fast ramp
* ------------------------------------------------------------------------------

tran 20n 60u 0 20n
rusage tranpoints traniter
let inb = vrn#branch
let ipb = vrp#branch
let inc = vrnc#branch
let ipc = vrpc#branch
let istart = abs(@n.xdut.xmsi.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmsc.nsg13_lv_pmos[ids])
meas tran fast_nb  find inb          at=60u
meas tran fast_pb  find ipb          at=60u
meas tran fast_nc  find inc          at=60u
meas tran fast_pc  find ipc          at=60u
meas tran fast_idd find vcore#branch at=60u
meas tran fast_res find istart       at=60u

* dead core
let smallest = abs(fast_nb)
if abs(fast_pb) < smallest
  let smallest = abs(fast_pb)
end
if abs(fast_nc) < smallest
  let smallest = abs(fast_nc)
end
if abs(fast_pc) < smallest
  let smallest = abs(fast_pc)
end
* A core that has not started by the end of the run has no settling edge: its
* start-up time is reported as the run length, a lower bound, which fails the
* row rather than leaving it without a value.
if smallest < 20n
  echo "startup: the core did not start within the 60 us run, smallest unit current $&smallest A"
  let settle = 60u
else

  * Each band excess falls through zero as its current enters the 5% band.
  * Every current starts at zero, outside the band, so the last fall exists.
  let band_nb = abs(inb - fast_nb) / abs(0.05 * fast_nb) - 1
  let band_pb = abs(ipb - fast_pb) / abs(0.05 * fast_pb) - 1
  let band_nc = abs(inc - fast_nc) / abs(0.05 * fast_nc) - 1
  let band_pc = abs(ipc - fast_pc) / abs(0.05 * fast_pc) - 1
  meas tran enter_nb when band_nb=0 fall=last
  meas tran enter_pb when band_pb=0 fall=last
  meas tran enter_nc when band_nc=0 fall=last
  meas tran enter_pc when band_pc=0 fall=last

  * latest entry
  let settle = enter_nb
  if enter_pb > settle
    let settle = enter_pb
  end
  if enter_nc > settle
    let settle = enter_nc
  end
  if enter_pc > settle
    let settle = enter_pc
  end
end

let time_us             = settle * 1e6
let iu_nb_na            = abs(fast_nb) * 1e9
let iu_pb_na            = abs(fast_pb) * 1e9
let iu_nc_na            = abs(fast_nc) * 1e9
let iu_pc_na            = abs(fast_pc) * 1e9
let supply_na           = abs(fast_idd) * 1e9
let startup_residual_na = fast_res * 1e9
echo "time_us = $&time_us"
echo "iu_nb_na = $&iu_nb_na"
echo "iu_pb_na = $&iu_pb_na"
echo "iu_nc_na = $&iu_nc_na"
echo "iu_pc_na = $&iu_pc_na"
echo "supply_na = $&supply_na"
echo "startup_residual_na = $&startup_residual_na"

* The next run opens a new plot, so the fast values travel as variables.
set fast_nb = "$&fast_nb"
set fast_pb = "$&fast_pb"
set fast_nc = "$&fast_nc"
set fast_pc = "$&fast_pc"

* ------------------------------------------------------------------------------
* Slow ramp
* ------------------------------------------------------------------------------

alterparam tramp=1m
reset
tran 1u 1.05m 0 1u
rusage tranpoints traniter
meas tran slow_nb find vrn#branch  at=1.05m
meas tran slow_pb find vrp#branch  at=1.05m
meas tran slow_nc find vrnc#branch at=1.05m
meas tran slow_pc find vrpc#branch at=1.05m

* ratio farthest from 1
let worst = slow_nb / $fast_nb
let ratio = slow_pb / $fast_pb
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = slow_nc / $fast_nc
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = slow_pc / $fast_pc
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
echo "slow_ratio = $&worst"
.endc

.end

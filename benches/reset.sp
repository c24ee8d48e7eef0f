CTIA reset settling under the boosted reset sequence
* ==============================================================================
* reset.sp                       summing node and Cint at the end of reset
* ==============================================================================

.include $ROOT/cells/ctia.spice

.param isense=100n rangesel=0

* ------------------------------------------------------------------------------
* Timing by corner
* ------------------------------------------------------------------------------
* The pulse lengths follow the one-shot's at the corner that the supply marks.
* The ramp time follows the MIM corner, so that OUT reaches about 0.75 V.

.param slow = {vdd < 1.1 ? 1 : 0}
.param fast = {vdd > 1.3 ? 1 : 0}
.param tboost = {slow ? 105n : (fast ? 55n : 80n)}
.param treset = {slow ? 270n : (fast ? 140n : 200n)}
.param tramp  = {slow ? 1.1u : (fast ? 0.9u : 1.0u)}
.param period = {10n + treset + tramp}
.param tstop  = {3*period + treset + 50n}

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------

Vdd       vdd       0        {vdd}
Vrefsrc   vref_src  0        0.35
Rref      vref_src  vref     1k
Vthsrc    vth_src   0        0.75
Rth       vth_src   vth      1k
Vrange    range_src 0        {vdd*rangesel}
Rrange    range_src range    1k

Xbias     vdd 0 nb pb nc pc bias

* ------------------------------------------------------------------------------
* Reset sequence
* ------------------------------------------------------------------------------
* Each cycle opens ISO, closes RST 5 ns later and raises BOOST 5 ns after that.
* BOOST falls while RST is closed, RST opens, and ISO closes 5 ns later. The
* run starts inside a reset, so the operating point needs no sensor state.

Viso      iso_src   0        pulse({vdd} 0 {10n+treset} 1n 1n {tramp-2n} {period})
Visob     isob_src  0        pulse(0 {vdd} {10n+treset} 1n 1n {tramp-2n} {period})
Vrst      rst_src   0        pulse({vdd} 0 {5n+treset} 1n 1n {period-treset-2n} {period})
Vrstb     rstb_src  0        pulse(0 {vdd} {5n+treset} 1n 1n {period-treset-2n} {period})
Vboost    boost_src 0        pulse(0 {vdd} 10n 1n 1n {tboost-1n} {period})
Riso      iso_src   iso      2k
Risob     isob_src  isob     2k
Rrst      rst_src   rst      2k
Rrstb     rstb_src  rstb     2k
Rboost    boost_src boost    2k

* ------------------------------------------------------------------------------
* Sensor, integrator and comparator input
* ------------------------------------------------------------------------------
* The sensor node starts at VREF and its current comes on as ISO first closes.

Isensor   iin       0        pwl(0 0 {10n+treset} 0 {20n+treset} {isense})
Csensor   iin       0        5p
.ic v(iin)=0.35

Xctia     vdd 0 iin vref out range rst rstb iso isob boost nb pb nc pc ctia

* comparator input replica: the main pair and the offset sense device on INP
XMc1      vdd out  ctail  0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2      vdd vth  ctail  0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ictail    ctail     0        0.4u
XMc3      vdd out  csense 0 sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
Icsense   csense    0        0.2u

.tran 1n {tstop} 0 5n

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Three ramps and resets a range
* ------------------------------------------------------------------------------
* Residues are read where RST crosses VDD/2 for the last time. The ramp lag is
* the summing node against VREF halfway through the last ramp, over the slope.

set points = 0
foreach rangesel 0 1
  if $rangesel = 0
    set name = l
    alterparam isense = 100n
  else
    set name = h
    alterparam isense = 800n
  end
  alterparam rangesel = $rangesel
  reset
  save v(vdd) v(vref) v(out) v(rst) v(iso) v(xctia.inn) v(xctia.xbank.top) v(xctia.xbank.bottom)
  run
  rusage tranpoints traniter
  let count = length(time)
  let points = $points + count
  set points = "$&points"

  let half = v(vdd)[0]/2
  let opening = 0.9*v(vdd)[0]
  let summing = v(xctia.inn) - v(vref)
  let unit0 = v(out) - v(xctia.inn)
  let units = v(xctia.xbank.bottom) - v(xctia.xbank.top)

  let open = -1
  let close = -1
  let start = -1
  * The residue is read where RST starts to fall, while the reset switches
  * still conduct, so it is the settling error alone. The switches' own
  * charge injection goes into the packet and shows in the full-scale ratio.
  meas tran open when v(rst)=$&opening fall=last
  meas tran close when v(iso)=$&half rise=last
  meas tran start when v(iso)=$&half fall=3
  if open < 0 or close < 0 or start < 0
    echo "no reset edges in range $name"
    set failed = 1
  else
    let middle = (start + close)/2
    let early = start + 50n
    let late = close - 50n
    let residue = 1000
    let cint = 1000
    let parked = 1000
    let lag = 1000
    let out_early = 0
    let out_late = 0
    meas tran residue find summing at=$&open
    meas tran cint find unit0 at=$&open
    meas tran parked find units at=$&open
    meas tran lag find summing at=$&middle
    meas tran out_early find v(out) at=$&early
    meas tran out_late find v(out) at=$&late
    if residue > 999 or cint > 999 or parked > 999 or lag > 999
      echo "a residue measure failed in range $name"
      set failed = 1
    else
      let slope = (out_late - out_early)/(late - early)
      let residue_mv = residue*1000
      let cint_mv = cint*1000
      let parked_mv = parked*1000
      let lag_ns = lag/slope*1e9
      set residue_{$name} = "$&residue_mv"
      set cint_{$name} = "$&cint_mv"
      set parked_{$name} = "$&parked_mv"
      set lag_{$name} = "$&lag_ns"
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $?failed
  quit 1
end
echo "residue_l_mv = $residue_l"
echo "residue_h_mv = $residue_h"
echo "residue_cint_l_mv = $cint_l"
echo "residue_cint_h_mv = $cint_h"
echo "residue_units_h_mv = $parked_h"
echo "ramp_lag_l_ns = $lag_l"
echo "ramp_lag_h_ns = $lag_h"
echo "timepoints = $points"
.endc
.end

* ==============================================================================
* oneshot.spice                      reset sequencer with current-starved timing
* ==============================================================================

.subckt oneshot VDD VSS TRIG RST RSTB ISO ISOB BOOST SPIKE NB

* ------------------------------------------------------------------------------
* Set gate and latch
* ------------------------------------------------------------------------------
* trigger, gated by the hold-off timer
XM1    standby TRIG    set     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM2    set     armed   VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM3    standby active  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM4    setp    TRIG    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM5    setp    armed   VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM6    standby active  setp    VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
* latch, cleared by the pulse timer
XM7    active  done    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM8    active  standby VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM9    latchp  done    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM10   active  standby latchp  VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ------------------------------------------------------------------------------
* Pulse timer
* ------------------------------------------------------------------------------
* Run from the late copy, so the ramp starts with RST and a half-cleared latch
* cannot recharge it.
XM11   timer   late    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM12   timer   late    pulsed  VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM13   pulsed  NB      VSS     VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* 12.5 fF, centres the pulse in 40 to 80 ns over the corners
XC1    timer   VSS     cap_cmim w=2.89e-6 l=2.89e-6
* long channels limit crowbar current on the slow ramp
XM14   done    timer   VSS     VSS  sg13_lv_nmos w=0.15u l=1u          as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u
XM15   done    timer   VDD     VDD  sg13_lv_pmos w=0.15u l=1u          as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u

* ------------------------------------------------------------------------------
* Hold-off timer
* ------------------------------------------------------------------------------
* Charged during the pulse and released from the early copy. While TRIG stays
* high the latch is set again once this ramp passes the inverter threshold.
XM16   holdoff early   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM17   holdoff early   held    VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM18   held    NB      VSS     VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XC2    holdoff VSS     cap_cmim w=3.3e-6 l=3.3e-6
XM19   armed   holdoff VSS     VSS  sg13_lv_nmos w=0.15u l=1u          as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u
XM20   armed   holdoff VDD     VDD  sg13_lv_pmos w=0.15u l=1u          as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u

* ------------------------------------------------------------------------------
* Non-overlap delay
* ------------------------------------------------------------------------------
* two starved falls, one for each edge of the late copy
XM21   early   active  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM22   early   active  slow1   VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM23   slow1   NB      VSS     VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM24   late    early   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM25   late    early   slow2   VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM26   slow2   NB      VSS     VSS  sg13_lv_nmos w=2u    l=2u    ng=2  as=0.68p   ad=0.38p   ps=5.36u   pd=2.76u

* ------------------------------------------------------------------------------
* Isolation and reset gates
* ------------------------------------------------------------------------------
* isolation covers the reset pulse on both edges
XM27   connect active  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM28   connect late    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM29   connectp active  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM30   connect late    connectp VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM31   release active  series  VSS  sg13_lv_nmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM32   series  late    VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM33   release active  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM34   release late    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
XM35   ISO     connect VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM36   ISO     connect VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM37   ISOB    ISO     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM38   ISOB    ISO     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM39   RST     release VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM40   RST     release VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u       as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XM41   RSTB    RST     VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM42   RSTB    RST     VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u       as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XM43   BOOST   release VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM44   BOOST   release VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM45   SPIKE   release VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM46   SPIKE   release VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XC3     standby VSS     cparasitic c=2f
XC4     active  VSS     cparasitic c=2f
XC5     timer   VSS     cparasitic c=2f
XC6     holdoff VSS     cparasitic c=2f
XC7     early   VSS     cparasitic c=2f
XC8     late    VSS     cparasitic c=2f
XC9     connect VSS     cparasitic c=2f
XC10    release VSS     cparasitic c=2f
.ends oneshot

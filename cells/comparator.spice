* ==============================================================================
* comparator.spice                    dynamically biased threshold comparator
* ==============================================================================

.subckt comparator VDD VSS INP INN OUT NB

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------
* 8 um2 a side for matching
XM1    out1    INP     tail    VSS  sg13_lv_nmos w=4u    l=2u          as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XM2    load    INN     tail    VSS  sg13_lv_nmos w=4u    l=2u          as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
* Kept small so the load pole stays near 3 ns at ss_cold; in moderate
* inversion its offset share stays under 1 mV.
XM3    out1    load    VDD     VDD  sg13_lv_pmos w=1u    l=1.5u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM4    load    load    VDD     VDD  sg13_lv_pmos w=1u    l=1.5u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* boosted tail, 16 times the offset-pair current
XM5    tail    mirror  VSS     VSS  sg13_lv_nmos w=6.4u  l=0.5u  ng=16 as=1.336p  ad=1.216p  ps=13.88u  pd=12.48u

* ------------------------------------------------------------------------------
* Offset pair
* ------------------------------------------------------------------------------
* The pair is built 32:1 (eight fingers against four units in series), so its
* INP side takes half the tail about 155 mV below INN at 27 C (125 mV at -20 C).
XM6    sense   INP     offset  VSS  sg13_lv_nmos w=8u    l=2u    ng=8  as=1.82p   ad=1.52p   ps=13.64u  pd=11.04u
XM7    VDD     INN     stack1  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM8    stack1  INN     stack2  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM9    stack2  INN     stack3  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM10   stack3  INN     offset  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM11   offset  NB      VSS     VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ------------------------------------------------------------------------------
* Boost mirror
* ------------------------------------------------------------------------------
* equal fingers, so the ratio holds at narrow width
XM12   sense   sense   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM13   mirror  sense   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM14   mirror  mirror  VSS     VSS  sg13_lv_nmos w=0.4u  l=0.5u        as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* gain stage, current bounded by the sink
XM15   gain    out1    VDD     VDD  sg13_lv_pmos w=0.5u  l=0.25u       as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM16   gain    NB      VSS     VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* long first inverter against crowbar on the slow fall
XM17   buffer  gain    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.5u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM18   buffer  gain    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM19   OUT     buffer  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM20   OUT     buffer  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XC1     out1    VSS     cparasitic c=2f
XC2     load    VSS     cparasitic c=2f
XC3     tail    VSS     cparasitic c=2f
XC4     sense   VSS     cparasitic c=2f
XC5     mirror  VSS     cparasitic c=2f
XC6     gain    VSS     cparasitic c=2f
XC7     buffer  VSS     cparasitic c=2f
.ends comparator

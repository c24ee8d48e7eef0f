* ==============================================================================
* comparator.spice                    dynamically biased threshold comparator
* ==============================================================================

.subckt comparator VDD VSS INP INN OUT NB

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------
* 16 um2 a side, four fingers in each half of the common-centroid quad. The
* wide short pair runs in weak inversion, which gives the most gm, and so the
* most current into out1, for a 10 mV step at the small boosted tail.
XM1    out1    INP     tail    VSS  sg13_lv_nmos w=16u   l=1u    ng=8  as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u
XM2    load    INN     tail    VSS  sg13_lv_nmos w=16u   l=1u    ng=8  as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u
* 4 um2 a side keeps the load's offset share below the pair's. A longer load
* would take the headroom of the pair and of XM15 at 1.08 V.
XM3    out1    load    VDD     VDD  sg13_lv_pmos w=4u    l=1u    ng=4  as=1.06p   ad=0.76p   ps=8.12u   pd=5.52u
XM4    load    load    VDD     VDD  sg13_lv_pmos w=4u    l=1u    ng=4  as=1.06p   ad=0.76p   ps=8.12u   pd=5.52u
* XM23 follows load down by one NMOS VGS, so XM22 holds out1 about 125 mV
* above load while INP is far below VTH, and the decision starts close to
* balance. XM22 is off at out1 = load, so it cannot move the trip point. The
* short XM23 and the wide XM22 set that margin. Under about 70 mV XM22 leaks
* from load into out1 once out1 falls below load, which slows the decision.
XM22   load    clamp   out1    VDD  sg13_lv_pmos w=4u    l=0.5u  ng=4  as=1.06p   ad=0.76p   ps=8.12u   pd=5.52u
XM23   VDD     load    clamp   VSS  sg13_lv_nmos w=0.3u  l=0.2u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
* follower bias, about 25 nA at ss_cold
XM24   clamp   NB      VSS     VSS  sg13_lv_nmos w=0.3u  l=8u          as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
* boosted tail, 20 times the offset pair's sense current
XM5    tail    mirror  VSS     VSS  sg13_lv_nmos w=8u    l=0.5u  ng=20 as=1.64p   ad=1.52p   ps=17.0u   pd=15.6u

* ------------------------------------------------------------------------------
* Offset pair
* ------------------------------------------------------------------------------
* The pair is built 32:1 (eight fingers against four units in series), so its
* INP side takes half the tail about 135 mV below INN at tt (115 mV at
* ss_cold, 165 mV at ff_hot).
XM6    sense   INP     offset  VSS  sg13_lv_nmos w=8u    l=2u    ng=8  as=1.82p   ad=1.52p   ps=13.64u  pd=11.04u
XM7    VDD     INN     stack1  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM8    stack1  INN     stack2  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM9    stack2  INN     stack3  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM10   stack3  INN     offset  VSS  sg13_lv_nmos w=1u    l=2u          as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* The long tail device carries about 0.22 uA at every corner, where a unit
* copy of NB falls to 0.15 uA at ss_cold and rises to 0.3 uA at ff_hot. The
* boost, sized at ss_cold, then costs no more at tt and ff_hot.
XM11   offset  NB      VSS     VSS  sg13_lv_nmos w=2u    l=8u          as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u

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
* The sink is a quarter of the tail and XM15 is two of the load's four
* fingers, so at balance XM15 carries exactly the sink current whatever the
* tail current is, and the trip point stays at out1 = load. The stage draws
* that current only once gain has risen, so its size costs little charge.
XM15   gain    out1    VDD     VDD  sg13_lv_pmos w=2u    l=1u    ng=2  as=0.68p   ad=0.38p   ps=5.36u   pd=2.76u
XM16   gain    mirror  VSS     VSS  sg13_lv_nmos w=2u    l=0.5u  ng=5  as=0.44p   ad=0.44p   ps=4.6u    pd=4.6u
* keeps gain low while the tail is off, 1 to 6% of the sink at balance
XM21   gain    NB      VSS     VSS  sg13_lv_nmos w=0.15u l=4u          as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u
* Long first inverter against crowbar on the slow fall. A lower threshold
* trips earlier but moves the trip point by about 1 mV at ff_hot.
XM17   buffer  gain    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.5u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM18   buffer  gain    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM19   OUT     buffer  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM20   OUT     buffer  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u       as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

.ends comparator

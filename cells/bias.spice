* ==============================================================================
* bias.spice                          PTAT current reference with start-up
* ==============================================================================

.subckt bias VDD VSS NB PB NC PC

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------
* The kit's NMOS carries about 25% more current at 0.6 V of VDS than at 0.25 V.
* The diode stack on NB holds both mirror halves at the same VDS, because any
* difference moves the loop current off its PTAT law by about 10% over the
* corners.

* 210 kohm, 808 squares, +170 ppm/K
XR1    VDD      ptat    VSS      rppd w=0.5u l=33.4u b=11

* weak-inversion pair, quarter unit density, 1 to 4
XMP2   pgate    pgate   VDD      VDD  sg13_lv_pmos w=8u     l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP1A  stack    pgate   ptat     VDD  sg13_lv_pmos w=8u     l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP1B  stack    pgate   ptat     VDD  sg13_lv_pmos w=8u     l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP1C  stack    pgate   ptat     VDD  sg13_lv_pmos w=8u     l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP1D  stack    pgate   ptat     VDD  sg13_lv_pmos w=8u     l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* NB diode, the unit device
XMN3K  stack    stack   NB       VSS  sg13_lv_nmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN3   NB       NB      VSS      VSS  sg13_lv_nmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* mirror at equal VDS
XMN4K  pgate    stack   mirror   VSS  sg13_lv_nmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN4   mirror   NB      VSS      VSS  sg13_lv_nmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* PMOS line
* ------------------------------------------------------------------------------

* unit feed at equal VDS
XMN5K  PB       stack   feed_pb  VSS  sg13_lv_nmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN5   feed_pb  NB      VSS      VSS  sg13_lv_nmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* PB diode, the unit device
XMP5   PB       PB      VDD      VDD  sg13_lv_pmos w=2u     l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------
* Each gate is a unit-density diode on a narrow foot in triode, at half the
* unit current. A unit-density cascode on it leaves its mirror the foot's drop,
* 0.16 to 0.27 V over the corners.

* NC feed, half unit
XMP6   NC       PB      VDD      VDD  sg13_lv_pmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* NC diode and foot
XMN6T  NC       NC      foot_nc  VSS  sg13_lv_nmos w=0.5u   l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMN6F  foot_nc  NC      VSS      VSS  sg13_lv_nmos w=0.15u  l=16u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* PC feed, half unit
XMN7K  PC       stack   feed_pc  VSS  sg13_lv_nmos w=0.5u   l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMN7   feed_pc  NB      VSS      VSS  sg13_lv_nmos w=0.5u   l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* PC diode and foot
XMP7T  PC       PC      foot_pc  VDD  sg13_lv_pmos w=1u     l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMP7F  foot_pc  PC      VDD      VDD  sg13_lv_pmos w=0.2u   l=8u   as=0.068p ad=0.068p ps=1.08u  pd=1.08u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The start node powers up low on its capacitor, so the injector feeds the NB
* stack until a PB copy charges the node to VDD. No current flows here once
* the core runs, and the node discharges only with VDD.

* injector
XMSI   stack    start   VDD      VDD  sg13_lv_pmos w=0.15u  l=2u   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* charger, unit copy
XMSC   start    PB      VDD      VDD  sg13_lv_pmos w=2u     l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* 100 fF hold
XCS    start    VSS     cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* Decoupling and wiring
* ------------------------------------------------------------------------------
* PB is decoupled to VDD, not VSS, so the PMOS mirrors keep their VSG when the
* supply moves.

* 0.5 pF each
XCNB   NB       VSS     cap_cmim w=18u l=18u
XCPB   PB       VDD     cap_cmim w=18u l=18u

* line and node wiring
XCW1   NB       VSS     cparasitic c=10f
XCW2   PB       VSS     cparasitic c=10f
XCW3   NC       VSS     cparasitic c=5f
XCW4   PC       VSS     cparasitic c=5f
XCW5   stack    VSS     cparasitic c=3f
XCW6   pgate    VSS     cparasitic c=3f
XCW7   ptat     VSS     cparasitic c=3f
XCW8   start    VSS     cparasitic c=1f

.ends bias

* ==============================================================================
* capbank.spice                 switched integration capacitors and isolation
* ==============================================================================

.subckt capbank IIN INN OUT VREF RANGE RST RSTB ISO ISOB VDD VSS

* range complement
XMinvp    rangeb       RANGE    VDD          VDD   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn    rangeb       RANGE    VSS          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Isolation switch
* ------------------------------------------------------------------------------

* The half-size dummy takes back on INN what the switch gives at each edge, so
* the charge of a whole pulse cancels on the summing node.
XMiso     INN          ISOB     IIN          VSS   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMisod    INN          ISO      INN          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* A reversed sensor current leaves OUT at its low rail and ISO closed, so IIN
* charges up until this clamp holds it. Every other junction on IIN and INN
* is n+ in the substrate. The clamp is a PMOS whose source is a small p+ to
* n-well diode on IIN, with gate and drain on VDD. Its channel conducts
* 100 nA 0.48 to 0.60 V above VDD over the corners, and its junction and
* overlap put well under 1 fF between IIN and VDD. A junction diode of the
* same drop needs about 12 x 12 um, whose 90 fF coupled 4.6 fC of each
* supply-ripple edge into the range-L packet. The long channel keeps its
* leakage at 8 pA at ff_hot.
XMclamp   VDD          VDD      IIN          VDD   sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Unit 0, always across the amplifier
* ------------------------------------------------------------------------------

XC0       INN          OUT      cap_cmim w=12.86u l=12.86u

* reset switch, 9 kohm at ss_cold, and its dummy
XMrst0    OUT          RST      INN          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum0    INN          RSTB     INN          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Units 1 to 7, range H only
* ------------------------------------------------------------------------------

XC1       top          bottom   cap_cmim w=12.86u l=12.86u
XC2       top          bottom   cap_cmim w=12.86u l=12.86u
XC3       top          bottom   cap_cmim w=12.86u l=12.86u
XC4       top          bottom   cap_cmim w=12.86u l=12.86u
XC5       top          bottom   cap_cmim w=12.86u l=12.86u
XC6       top          bottom   cap_cmim w=12.86u l=12.86u
XC7       top          bottom   cap_cmim w=12.86u l=12.86u

* own reset switch a unit, with a dummy on each plate
XMrst1    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum1    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb1   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMrst2    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum2    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb2   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMrst3    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum3    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb3   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMrst4    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum4    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb4   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMrst5    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum5    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb5   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMrst6    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum6    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb6   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMrst7    bottom       RST      top          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdum7    top          RSTB     top          VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdumb7   bottom       RSTB     bottom       VSS   sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* top plates to the summing node
XMtop     INN          RANGE    top          VSS   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Bottom plates to OUT through a transmission gate, 4 kohm at worst. The pmos
* well sits on OUT to lower its threshold where OUT nears 0.5 V at ss_cold.
XMbotn    OUT          RANGE    bottom       VSS   sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbotp    OUT          rangeb   bottom       OUT   sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Both plates park at VREF in range L, so no charge of the idle units reaches
* the summing node or OUT at a reset.
XMparkt   top          rangeb   VREF         VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMparkb   bottom       rangeb   VREF         VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate wiring
XCwt      top          VSS      cparasitic c=5f
XCwb      bottom       VSS      cparasitic c=20f

.ends capbank

* ==============================================================================
* ota.spice                     two-stage folded-cascode OTA with reset boost
* ==============================================================================

.subckt ota VDD VSS INP INN OUT BOOST RSTB NB PB NC PC

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* Tail, four units on PB. With six, and the fold sinks and loads that follow
* the tail, the OTA drew 6.2 uA at rest and the pixel 14.4 uW against 13 uW.
* Four keep the reset crossover near 13 MHz at tt, but slow the reset loop's
* slewing after BOOST falls (Design Failure Notes 2.13).
XMtail    tail         PB       VDD          VDD   sg13_lv_pmos w=8u l=2u ng=4 as=1.92p ad=1.52p ps=12.6u pd=9.52u

* input pair in its own well, 8 um2 a device for offset and flicker
XMinp     fold_stage   INP      tail         tail  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMinn     fold_mirror  INN      tail         tail  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* Fold sinks in strong inversion on their own gate line, six units each, so
* each cascode carries twice an input device's current. A sink's share of
* the offset goes as the root of its current over its length, so 1/45 um
* fingers hold it where nine units on 1/30 um had it.
XMsinkm   fold_mirror  sink_gate VSS         VSS   sg13_lv_nmos w=3u l=45u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMsinks   fold_stage   sink_gate VSS         VSS   sg13_lv_nmos w=3u l=45u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* nmos cascodes
XMcasnm   mirror       fold_gate fold_mirror VSS   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcasns   stage        fold_gate fold_stage  VSS   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos cascodes
XMcaspm   mirror       PC       load_mirror  VDD   sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMcasps   stage        PC       load_stage   VDD   sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Mirror loads at four units. The 40 kohm in each source halves their gm, so
* the doubled current adds no offset or noise. Their drop, about 32 mV at
* tt, is two thirds of what six units took, so the loads keep the 0.11 V,
* four thermal voltages, that they had at ss_cold.
XMloadm   load_mirror  mirror   degen_mirror VDD   sg13_lv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMloads   load_stage   mirror   degen_stage  VDD   sg13_lv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRdm      VDD          degen_mirror VSS     rppd w=0.5u l=19.2u b=3
XRds      VDD          degen_stage  VSS     rppd w=0.5u l=19.2u b=3

* ------------------------------------------------------------------------------
* Fold sink and cascode gates
* ------------------------------------------------------------------------------
* One unit from PB runs through a cascode diode over a two-finger series copy
* of the sinks, which sets the sinks at one sixth of their current. The fold
* nodes then sit near the sinks' own gate voltage, above their saturation
* voltage at every corner, where NC would leave them in triode.

XMfeed    fold_gate    PB       VDD          VDD   sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wide, so the fold nodes sit about 80 mV below the sink gate
XMcasd    fold_gate    fold_gate sink_gate   VSS   sg13_lv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

XMsinkd1  sink_gate    sink_gate sink_tap1   VSS   sg13_lv_nmos w=1u l=45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsinkd2  sink_tap1    sink_gate VSS         VSS   sg13_lv_nmos w=1u l=45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The feed couples VDD into the cascode gate through its drain junction, and
* the fold nodes follow that gate. Without the 0.5 pF it carried 7% of the
* 10 MHz supply ripple onto both folds and, through Cc, onto OUT.
XCfg      fold_gate    VSS      cap_cmim w=18u l=18u

XCwsg     sink_gate    VSS      cparasitic c=5f
XCwfg     fold_gate    VSS      cparasitic c=5f
XCwdm     degen_mirror VSS      cparasitic c=3f
XCwds     degen_stage  VSS      cparasitic c=3f

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* source, short for a high second pole
XMout     OUT          stage    VDD          VDD   sg13_lv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* cascoded sink, twelve units, to keep the output pole above the reset crossover
XMcasno   OUT          NC       sink_cascode VSS   sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMsinko   sink_cascode NB       VSS          VSS   sg13_lv_nmos w=12u l=2u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u

* The capacitor returns to the cascode source, not to the gate of XMout, so the
* gate follows VDD above the loop bandwidth and supply ripple stays off OUT.
* The input current enters the same node, and the pole of Cc on the cascode's
* 1/gm sits near the loop's crossover unless the cascode's gm is well above
* the pair's. With equal currents the reset loop rang near 22 MHz.
XCc      fold_stage   OUT      cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* Reset boost
* ------------------------------------------------------------------------------

* boost complement
XMinvp    boostb       BOOST    VDD          VDD   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn    boostb       BOOST    VSS          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Every boost switch sits at the source, so the boost devices keep their drains
* on the amplifier and switching shares no charge with OUT or the folds.

* Tail boost, seven units. Five left OUT 120 mV above VREF when BOOST fell at
* ff_cold_high, and eight took the boosted loop below 60 deg at ss_bcs.
XMbtail   tail         PB       tail_boost   VDD   sg13_lv_pmos w=14u l=2u ng=7 as=3.08p ad=3.08p ps=19.8u pd=19.8u
XMswtail  tail_boost   boostb   VDD          VDD   sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The mirror side takes the whole fold current while the pair is steered, more
* than a degenerated load can pass, so the load resistors are shorted while
* the boost is on.
XMbypm    degen_mirror boostb   VDD          VDD   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbyps    degen_stage  boostb   VDD          VDD   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Each fold sink gains twelve units, more than half the tail boost, so the
* cascodes and the mirror carry more current while the boost is on. Eight
* follow BOOST and four are held to the end of reset (below).
XMbsinkm  fold_mirror  NB       sink_mirror  VSS   sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMswm     sink_mirror  BOOST    VSS          VSS   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbsinks  fold_stage   NB       sink_stage   VSS   sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMsws     sink_stage   BOOST    VSS          VSS   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output sink boost, twenty-five units to pull OUT back to VREF, nineteen of
* them on BOOST and six held to the end of reset (below).
XMbsinko  OUT          NB       sink_out     VSS   sg13_lv_nmos w=19u l=2u ng=19 as=3.76p ad=3.76p ps=27.52u pd=27.52u
XMswo     sink_out     BOOST    VSS          VSS   sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Settling hold
* ------------------------------------------------------------------------------
* These units stay on from the fall of BOOST until RST opens. On the rest
* currents alone the reset loop had 6 dB of gain margin at ff_hot, from a
* pole pair near 30 MHz where Cc works into the fold cascode, so the step
* that BOOST leaves rang for the rest of the pulse. Four units more in each
* fold sink double the cascodes' current, and with the six output units the
* margin is at least 12 dB. The output units also take a quarter off the
* jump of OUT as the boost sink turns off. Six units a fold sink left the
* degenerated loads 62 mV at ss_cold, under four thermal voltages, and
* moved the residue by 4 to 5 mV. The hold is released after the reset
* switches open, so the jump of OUT that follows stays off the packet.

* hold gate, from RSTB so that RST keeps its load
XMinvhp   hold         RSTB     VDD          VDD   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvhn   hold         RSTB     VSS          VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Each held fold unit is two 8-finger stacks in series, four units of
* current on four times a unit's gate area. They set the OTA's offset at
* the moment RST opens, and single 4 x 2 um units raised the swing error's
* sigma from 1.9 to 4.0 mV. The fourfold area halves their share. Longer
* stacks slowed the fold nodes and left 1.7 to 2.8 mV at ff_hot.
XMhsm1    fold_mirror  NB       hold_mirror1 VSS   sg13_lv_nmos w=8u l=2u ng=8 as=1.53p ad=1.36p ps=13.4u pd=13.4u
XMhsm2    hold_mirror1 NB       hold_mirror  VSS   sg13_lv_nmos w=8u l=2u ng=8 as=1.53p ad=1.36p ps=13.4u pd=13.4u
XMhss1    fold_stage   NB       hold_stage1  VSS   sg13_lv_nmos w=8u l=2u ng=8 as=1.53p ad=1.36p ps=13.4u pd=13.4u
XMhss2    hold_stage1  NB       hold_stage   VSS   sg13_lv_nmos w=8u l=2u ng=8 as=1.53p ad=1.36p ps=13.4u pd=13.4u

* Switches as wide as the boost's, because the units run near weak inversion
* and a few mV across a switch would cut their current.
XMhswm    hold_mirror  hold     VSS          VSS   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMhsws    hold_stage   hold     VSS          VSS   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XMhsinko  OUT          NB       hold_out     VSS   sg13_lv_nmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
XMhswo    hold_out     hold     VSS          VSS   sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends ota

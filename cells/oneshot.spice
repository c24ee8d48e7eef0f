* ==============================================================================
* oneshot.spice                      reset sequencer with current-starved timing
* ==============================================================================

.subckt oneshot VDD VSS TRIG RST RSTB ISO ISOB BOOST SPIKE NB

* The sequencer holds no latch. Each timer's state is the voltage on its MIM
* ramp, and every readout is a plain inverter chain, so no node has two
* solutions within a long time step and no feedback loop regenerates.

* ------------------------------------------------------------------------------
* Bias line filter
* ------------------------------------------------------------------------------
* The units take NB through a long device in triode and hold it on a 60 um2
* MOS capacitor. Each ramp charged at the start kicks the units' gates through
* their overlap. Taken straight from NB, that raised the shared line by 4 to
* 5 mV at ss_cold, and after a failed large step the bias cell's iteration
* did not recover.
XM1    nb_local     VDD          NB           VSS  sg13_lv_nmos  w=0.15u  l=8u     as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2    VSS          nb_local     VSS          VSS  sg13_lv_nmos  w=6u     l=10u    as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* ------------------------------------------------------------------------------
* Start gate
* ------------------------------------------------------------------------------
* start_n goes low while TRIG and armed are both high. It charges both ramps,
* and it ends when RST recharges the hold-off ramp and armed falls, one
* non-overlap delay and a few ns later, whether TRIG has fallen or not.
XM3    start_n      armed        start_mid    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4    start_mid    TRIG         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5    start_n      TRIG         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6    start_n      armed        VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Every stack node is tied to a rail while both its devices are off, because
* a floating stack node stopped ngspice at the next edge after a long step.
* Each keeper takes its gate's fast input, since one on a slow input draws
* crowbar current.
XM7    start_mid    TRIG         VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* About 13 fF on start_n, so the step control sees the start wherever it
* falls, including a re-fire that a slowly rising armed sets off.
XM8    VSS          start_n      VSS          VSS  sg13_lv_nmos  w=1u     l=1u     as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Pulse timer
* ------------------------------------------------------------------------------
* Each ramp is charged to VDD at the start, discharged by 1u/2u NB units (the
* bias unit) and read by a long balanced inverter. The inverter trips near
* VDD/2, so the time follows C*VDD/(2*I) and grows at ss_cold with the OTA's
* settling. About 43 fF of MIM keeps the ramp large against its wiring.
* The 0.3 um charge device takes a few ns, inside the start, so the step
* control follows the start and the units' overlap kick stays gentle.
XM9    pulse_ramp   start_n      VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10   pulse_ramp   nb_local     VSS          VSS  sg13_lv_nmos  w=1u     l=2u     as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XC1    pulse_ramp   VSS          cap_cmim w=5.3u l=5.3u

* reader, long devices against crowbar current on the slow ramp
XM11   pulse_sense  pulse_ramp   VSS          VSS  sg13_lv_nmos  w=0.15u  l=4u     as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM12   pulse_sense  pulse_ramp   VDD          VDD  sg13_lv_pmos  w=0.15u  l=1.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* About 15 fF on each sense node, so the step control sees it switch and
* resolves the end of the timer at any maximum step.
XM13   VDD          pulse_sense  VDD          VDD  sg13_lv_pmos  w=1.2u   l=1u     as=0.408p ad=0.408p ps=3.08u pd=3.08u

* buffer
XM14   pulse_live   pulse_sense  VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15   pulse_live   pulse_sense  VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM16   pulse_end    pulse_live   VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17   pulse_end    pulse_live   VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u

* fire, high from the start until the ramp passes its trip
XM18   fire         pulse_end    fire_mid     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19   fire_mid     start_n      VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM20   fire         start_n      VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM21   fire         pulse_end    VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM22   fire_mid     start_n      VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM23   VSS          fire         VSS          VSS  sg13_lv_nmos  w=0.5u   l=1u     as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Boost timer
* ------------------------------------------------------------------------------
* Two units on about 30 fF end the boost at 0.34 of the pulse timer's time
* from the same start, so BOOST falls 60 to 150 ns before RST at every corner.
XM24   boost_ramp   start_n      VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM25   boost_ramp   nb_local     VSS          VSS  sg13_lv_nmos  w=1u     l=2u     as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM26   boost_ramp   nb_local     VSS          VSS  sg13_lv_nmos  w=1u     l=2u     as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XC2    boost_ramp   VSS          cap_cmim w=4.4u l=4.4u

* reader and buffer
XM27   boost_sense  boost_ramp   VSS          VSS  sg13_lv_nmos  w=0.15u  l=4u     as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM28   boost_sense  boost_ramp   VDD          VDD  sg13_lv_pmos  w=0.15u  l=1.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM29   VDD          boost_sense  VDD          VDD  sg13_lv_pmos  w=1.2u   l=1u     as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM30   boost_live   boost_sense  VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM31   boost_live   boost_sense  VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Non-overlap delay
* ------------------------------------------------------------------------------
* lag follows fire by one gate delay on a defined load, 3 to 10 ns. The
* long series devices have their gates on the rails, so they set both edge
* currents without switching charge of their own. The 2/1 um MOS load keeps
* the layout's wiring a small part of the node.
XM32   lag_n        fire         lag_low      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM33   lag_low      VDD          VSS          VSS  sg13_lv_nmos  w=0.15u  l=3.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM34   lag_n        fire         lag_high     VDD  sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM35   lag_high     VSS          VDD          VDD  sg13_lv_pmos  w=0.15u  l=2.8u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM36   VSS          lag_n        VSS          VSS  sg13_lv_nmos  w=2u     l=1u     as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM37   lag          lag_n        VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM38   lag          lag_n        VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Reset and isolation drivers
* ------------------------------------------------------------------------------
* RST is fire and lag, ISO is fire or lag, so ISO opens one delay before RST
* closes and closes one delay after RST opens.
XM39   rst_n        lag          rst_mid      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM40   rst_mid      fire         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM41   rst_mid      fire         VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM42   rst_n        fire         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM43   rst_n        lag          VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM44   RST          rst_n        VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM45   RST          rst_n        VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM46   RSTB         RST          VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM47   RSTB         RST          VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM48   iso_n        fire         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM49   iso_n        lag          VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM50   iso_top      fire         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM51   iso_n        lag          iso_top      VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM52   iso_top      fire         VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM53   ISO          iso_n        VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM54   ISO          iso_n        VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM55   ISOB         ISO          VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM56   ISOB         ISO          VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Hold-off timer
* ------------------------------------------------------------------------------
* The ramp is held at VDD while RST is high and runs down from the end of RST.
* The unit's source is switched, so its drain stays on the ramp and does not
* jump when the timer starts, which would kick the NB line.
XM57   holdoff_ramp rst_n        VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM58   holdoff_ramp nb_local     holdoff_foot VSS  sg13_lv_nmos  w=1u     l=2u     as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM59   holdoff_foot rst_n        VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3    holdoff_ramp VSS          cap_cmim w=4.5u l=4.5u

* reader, armed once the ramp is below its trip
XM60   armed        holdoff_ramp VSS          VSS  sg13_lv_nmos  w=0.15u  l=4u     as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM61   armed        holdoff_ramp VDD          VDD  sg13_lv_pmos  w=0.15u  l=1.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM62   VDD          armed        VDD          VDD  sg13_lv_pmos  w=1.2u   l=1u     as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ------------------------------------------------------------------------------
* Boost driver
* ------------------------------------------------------------------------------
* late follows RST by a few ns, so BOOST never switches with RST.
XM63   late_n       RST          late_low     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM64   late_low     VDD          VSS          VSS  sg13_lv_nmos  w=0.15u  l=4u     as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM65   late_n       RST          late_high    VDD  sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM66   late_high    VSS          VDD          VDD  sg13_lv_pmos  w=0.15u  l=2u     as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM67   VSS          late_n       VSS          VSS  sg13_lv_nmos  w=1u     l=1u     as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM68   late         late_n       VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM69   late         late_n       VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BOOST is late and the boost ramp above its trip
XM70   boost_n      boost_live   boost_mid    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM71   boost_mid    late         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM72   boost_n      late         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM73   boost_mid    late         VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM74   boost_n      boost_live   VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM75   BOOST        boost_n      VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM76   BOOST        boost_n      VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ------------------------------------------------------------------------------
* Spike driver
* ------------------------------------------------------------------------------
XM77   spike_n      fire         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM78   spike_n      fire         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM79   SPIKE        spike_n      VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM80   SPIKE        spike_n      VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends oneshot

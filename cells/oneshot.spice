* ==============================================================================
* oneshot.spice                      reset sequencer with current-starved timing
* ==============================================================================

.subckt oneshot VDD VSS TRIG RST RSTB ISO ISOB BOOST SPIKE NB

* ------------------------------------------------------------------------------
* Set and clear latch
* ------------------------------------------------------------------------------
* TRIG sets the latch only while the hold-off has ended, so a TRIG held high
* fires again once a hold-off has passed.
XM1    set_mid       TRIG          VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2    fire_n        armed         set_mid       VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3    fire_n        fire          VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4    set_top       TRIG          VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5    set_top       armed         VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6    fire_n        fire          set_top       VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM7    fire          pulse_end     VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8    fire          fire_n        VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9    clear_top     pulse_end     VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM10   fire          fire_n        clear_top     VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Gap timer, ISO to RST
* ------------------------------------------------------------------------------
* Every timer discharges a MIM capacitor from parallel NB units or a stack of
* them and is recharged at once when its input falls. No ramp carries less
* than about 10 fF, so layout loads move the timing little, and a ramp
* remains visible to the simulator's charge tolerance (10 fC) as it switches.
XM11   gap_ramp      fire          VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12   gap_ramp      fire          gap_foot      VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13   gap_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14   gap_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15   gap_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16   reset_on      gap_ramp      VSS           VSS  sg13_lv_nmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM17   reset_on      gap_ramp      VDD           VDD  sg13_lv_pmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1    gap_ramp      VSS           cap_cmim w=2.4u l=2.4u

* ------------------------------------------------------------------------------
* Lag timer, RST to BOOST
* ------------------------------------------------------------------------------
XM18   lag_ramp      reset_on      VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19   lag_ramp      reset_on      lag_foot      VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM20   lag_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21   lag_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22   lag_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23   lag_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24   boost_on      lag_ramp      VSS           VSS  sg13_lv_nmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM25   boost_on      lag_ramp      VDD           VDD  sg13_lv_pmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC2    lag_ramp      VSS           cap_cmim w=1.7u l=1.7u

* ------------------------------------------------------------------------------
* Boost timer
* ------------------------------------------------------------------------------
* The three long ramps are read by a long inverter with a weak PMOS, which
* trips near VT and so narrows the spread of the timing over supply. Its
* output pulls the ramp down through a long NMOS. That loop regenerates over
* nanoseconds on the ramp's own 15 to 25 fF, and it ends the crowbar current
* of the reading inverter.
XM26   boost_ramp    boost_on      VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM27   boost_ramp    boost_on      boost_foot    VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM28   boost_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM29   boost_sense   boost_ramp    VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM30   boost_sense   boost_ramp    VDD           VDD  sg13_lv_pmos  w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM31   boost_ramp    boost_sense   VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM32   boost_stop    boost_sense   VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM33   boost_stop    boost_sense   VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC3    boost_ramp    VSS           cap_cmim w=3.1u l=3.1u

* ------------------------------------------------------------------------------
* Pulse timer
* ------------------------------------------------------------------------------
* Started by ISO and cleared only after ISO falls, so the latch that this
* timer clears cannot recharge it within a few gate delays.
XM34   pulse_ramp    ISO           VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM35   pulse_ramp    ISO           pulse_foot    VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM36   pulse_foot     NB            pulse_stack1  VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM37   pulse_stack1  NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM38   pulse_sense   pulse_ramp    VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM39   pulse_sense   pulse_ramp    VDD           VDD  sg13_lv_pmos  w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM40   pulse_ramp    pulse_sense   VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM41   pulse_done    pulse_sense   VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM42   pulse_done    pulse_sense   VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM43   pulse_end     pulse_done    VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM44   pulse_end     pulse_done    VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC4    pulse_ramp    VSS           cap_cmim w=3.7u l=3.7u

* ------------------------------------------------------------------------------
* Tail timer, RST fall to ISO fall
* ------------------------------------------------------------------------------
XM45   tail_ramp     reset_n       VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM46   tail_ramp     reset_n       tail_foot     VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM47   tail_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM48   tail_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM49   tail_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM50   tail_end      tail_ramp     VSS           VSS  sg13_lv_nmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM51   tail_end      tail_ramp     VDD           VDD  sg13_lv_pmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC5    tail_ramp     VSS           cap_cmim w=2.4u l=2.4u

* ------------------------------------------------------------------------------
* Hold-off timer
* ------------------------------------------------------------------------------
* Runs from the end of RST. It is recharged only through the gap timer, so
* its own set of the latch cannot recharge it at once.
XM52   holdoff_ramp  reset_n       VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM53   holdoff_ramp  reset_n       holdoff_foot  VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM54   holdoff_foot  NB            holdoff_stack1 VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM55   holdoff_stack1 NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM56   holdoff_sense holdoff_ramp  VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM57   holdoff_sense holdoff_ramp  VDD           VDD  sg13_lv_pmos  w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM58   holdoff_ramp  holdoff_sense VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM59   holdoff_done  holdoff_sense VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM60   holdoff_done  holdoff_sense VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM61   armed         holdoff_done  VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM62   armed         holdoff_done  VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC6    holdoff_ramp  VSS           cap_cmim w=3.5u l=3.5u

* ------------------------------------------------------------------------------
* Output logic and drivers
* ------------------------------------------------------------------------------
* BOOST covers the lag timer's end to the boost timer's end, so it never
* switches with RST. ISO is the latch or the tail timer.
XM63   reset_n       reset_on      VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM64   reset_n       reset_on      VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM65   RST           reset_n       VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM66   RST           reset_n       VDD           VDD  sg13_lv_pmos  w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM67   RSTB          RST           VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM68   RSTB          RST           VDD           VDD  sg13_lv_pmos  w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM69   boost_n       boost_on      boost_mid     VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM70   boost_mid     boost_stop    VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM71   boost_n       boost_on      VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM72   boost_n       boost_stop    VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM73   BOOST         boost_n       VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM74   BOOST         boost_n       VDD           VDD  sg13_lv_pmos  w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM75   tail_open     tail_end      VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM76   tail_open     tail_end      VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM77   iso_n         fire          VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM78   iso_n         tail_open     VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM79   iso_top       fire          VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM80   iso_n         tail_open     iso_top       VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM81   ISO           iso_n         VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM82   ISO           iso_n         VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM83   ISOB          ISO           VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM84   ISOB          ISO           VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM85   spike_n       fire          VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM86   spike_n       fire          VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM87   SPIKE         spike_n       VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM88   SPIKE         spike_n       VDD           VDD  sg13_lv_pmos  w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends oneshot

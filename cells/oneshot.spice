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
* Every timer discharges its ramp from one NB unit or a stack of them and is
* recharged at once when its input falls.
XM11   gap_ramp      fire          VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12   gap_ramp      fire          gap_foot      VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13   gap_foot      NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14   reset_on      gap_ramp      VSS           VSS  sg13_lv_nmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15   reset_on      gap_ramp      VDD           VDD  sg13_lv_pmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Lag timer, RST to BOOST
* ------------------------------------------------------------------------------
XM16   lag_ramp      reset_on      VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17   lag_ramp      reset_on      lag_foot      VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM18   lag_foot      NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19   lag_foot      NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM20   boost_on      lag_ramp      VSS           VSS  sg13_lv_nmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM21   boost_on      lag_ramp      VDD           VDD  sg13_lv_pmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Boost timer
* ------------------------------------------------------------------------------
* The three long ramps are read by a long inverter whose inverted copy kicks
* the ramp through 2.2 fF, so the reading passes its threshold in a fraction
* of a nanosecond and the next gate sees a clean edge.
XM22   boost_ramp    boost_on      VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM23   boost_ramp    boost_on      boost_foot    VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM24   boost_foot    NB            boost_stack1  VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25   boost_stack1  NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM26   boost_sense   boost_ramp    VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM27   boost_sense   boost_ramp    VDD           VDD  sg13_lv_pmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM28   boost_kick    boost_sense   VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM29   boost_kick    boost_sense   VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM30   boost_end     boost_kick    VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM31   boost_end     boost_kick    VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1    boost_ramp    boost_kick    cap_cmim w=1.2u l=1.2u
XC2    boost_ramp    VSS           cap_cmim w=1.6u l=1.6u

* ------------------------------------------------------------------------------
* Pulse timer
* ------------------------------------------------------------------------------
* Started by ISO and cleared only after ISO falls, so the latch that this
* timer clears cannot recharge it within a few gate delays.
XM32   pulse_ramp    ISO           VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM33   pulse_ramp    ISO           pulse_foot    VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM34   pulse_foot    NB            pulse_stack1  VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM35   pulse_stack1  NB            pulse_stack2  VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM36   pulse_stack2  NB            pulse_stack3  VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM37   pulse_stack3  NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM38   pulse_sense   pulse_ramp    VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM39   pulse_sense   pulse_ramp    VDD           VDD  sg13_lv_pmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM40   pulse_kick    pulse_sense   VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM41   pulse_kick    pulse_sense   VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM42   pulse_end     pulse_kick    VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM43   pulse_end     pulse_kick    VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC3    pulse_ramp    pulse_kick    cap_cmim w=1.2u l=1.2u
XC4    pulse_ramp    VSS           cap_cmim w=2.1u l=2.1u

* ------------------------------------------------------------------------------
* Tail timer, RST fall to ISO fall
* ------------------------------------------------------------------------------
XM44   tail_ramp     reset_n       VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM45   tail_ramp     reset_n       tail_foot     VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM46   tail_foot     NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM47   tail_end      tail_ramp     VSS           VSS  sg13_lv_nmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM48   tail_end      tail_ramp     VDD           VDD  sg13_lv_pmos  w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Hold-off timer
* ------------------------------------------------------------------------------
* Runs from the end of RST. It is recharged only through the gap timer, so
* its own set of the latch cannot recharge it at once.
XM49   holdoff_ramp  reset_n       VDD           VDD  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM50   holdoff_ramp  reset_n       holdoff_foot  VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM51   holdoff_foot  NB            holdoff_stack1 VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM52   holdoff_stack1 NB            holdoff_stack2 VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM53   holdoff_stack2 NB            holdoff_stack3 VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM54   holdoff_stack3 NB            VSS           VSS  sg13_lv_nmos  w=1u    l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM55   holdoff_sense holdoff_ramp  VSS           VSS  sg13_lv_nmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM56   holdoff_sense holdoff_ramp  VDD           VDD  sg13_lv_pmos  w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM57   holdoff_kick  holdoff_sense VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM58   holdoff_kick  holdoff_sense VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM59   armed         holdoff_kick  VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM60   armed         holdoff_kick  VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC5    holdoff_ramp  holdoff_kick  cap_cmim w=1.2u l=1.2u
XC6    holdoff_ramp  VSS           cap_cmim w=1.6u l=1.6u

* ------------------------------------------------------------------------------
* Output logic and drivers
* ------------------------------------------------------------------------------
* BOOST covers the lag timer's end to the boost timer's end, so it never
* switches with RST. ISO is the latch or the tail timer.
XM61   reset_n       reset_on      VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM62   reset_n       reset_on      VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM63   RST           reset_n       VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM64   RST           reset_n       VDD           VDD  sg13_lv_pmos  w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM65   RSTB          RST           VSS           VSS  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM66   RSTB          RST           VDD           VDD  sg13_lv_pmos  w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM67   boost_stop    boost_end     VSS           VSS  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM68   boost_stop    boost_end     VDD           VDD  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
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

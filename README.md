# chargespike-pixel-adc

A spike-counting pixel ADC for the readout of an uncooled infrared bolometer
array, in IHP SG13G2 with sg13_lv MOS at 1.2 V. The sensor current is
integrated on Cint in a capacitive transimpedance amplifier (CTIA) whose
virtual ground is VREF = 0.35 V. When the integrator output OUT reaches
VTH = 0.75 V, a continuous-time comparator fires a one-shot, which isolates the
sensor pin and shorts Cint. Each spike removes Cint x 0.4 V, so the spike rate
is I / (Cint x 0.4 V): 1 MHz at 100 nA in range L (Cint = 250 fF) and at
800 nA in range H (2 pF), or 1,000 counts in a 1 ms frame. A SystemVerilog
counter counts the spikes of each frame.

The comparator's tail current rests below 0.4 uA and is boosted only in a
window just below VTH, and the OTA's first stage and output sink are boosted
only during the reset pulse. A self-biased PTAT generator with start-up biases
every block.

## 1 Block diagram

```
                 VREF 0.35 V                                   VTH 0.75 V
                     |                                             |
 sensor   ISO  +-----v-----+      OUT     +-------------+   CMP   |  +-----------+  SPIKE  +---------+
 I || 5pF -/ --| ota       |------------->| comparator  |<--------+->| oneshot   |-------->| counter |--> count[9:0], ovf
 IIN        INN| 2 stages  |              | dyn. tail   |            | RST, ISO, |         |  (RTL)  |<-- frame, rst_n
               +--^-----^--+              +------^------+            | BOOST     |         +---------+
                  | capbank (8 x 250 fF, per-unit reset switches)    +-----+-----+
                  |   RANGE: L = unit 0, H = units 0..7                    |
                  +--------- RST, RSTB, ISO, ISOB, BOOST ------------------+
   bias (PTAT, start-up) ---> ota, comparator, oneshot
```

The blocks are listed below, one SPICE subcircuit a file in `cells/`.

| Block | File | Function |
|---|---|---|
| bias | `cells/bias.spice` | PTAT current of 200 nA at tt with an rppd resistor, start-up, gate lines NB, PB, NC, PC |
| ota | `cells/ota.spice` | PMOS-input folded cascode, PMOS common-source output, cascode compensation, reset boost |
| capbank | `cells/capbank.spice` | eight 250 fF MIM units with reset switches, range switches, isolation switch |
| comparator | `cells/comparator.spice` | NMOS pair with a tail boosted near VTH by an offset sense pair |
| oneshot | `cells/oneshot.spice` | ISO, RST and BOOST sequence with starved-inverter timing and hold-off re-fire |
| ctia, core, pixel | `cells/ctia.spice`, `cells/core.spice`, `cells/pixel.spice` | levels above the leaves |
| counter | `rtl/counter.sv` | free-running Gray counter on SPIKE, captured on FRAME, 10-bit count with overflow |

## 2 Results

Every figure below is from the schematic (no layout is drawn yet), with the
kit's junction areas and estimated wire loads, at the corners of the
specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and
ff_hot (ff, 1.32 V, 85 C, bcs passives). The runs are `signoff run
signoff/pixel.toml` on this commit, whose per-corner figures are in
`build/signoff/pixel/spec/values.csv`; a row marked pending is on the pending
list with its reason.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
RESULT_ROWS

The transfer bench also prints, with no row of their own, the charge per
packet at 50% of full scale, the residues at the end of the reset pulse and
the virtual-ground shift. The comparator bench prints its tail current at rest
and in the boost window, which shows the dynamic bias at work.

| Recorded figure | tt | ss_cold | ff_hot |
|---|---|---|---|
RECORDED_ROWS

## 3 Use

The main job simulates the whole pixel at tt counting one 1 ms frame at
50 nA in range L, through the sign-off tool, and plots the integrator ramp
and the spikes to `build/frame_ramp.png`:

    make frame

The tests build the counter and run the measurement code's tests:

    make test

`make signoff` runs the whole sign-off, which CI runs through `.ci/run`.

## 4 Tools

The project needs the `signoff` command, which runs every bench at the
corners of `signoff/pixel.limits.toml` and holds each figure to its limit.
Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failed items, all of them on the pending list `signoff/pending`.

It also needs ngspice 45 with OSDI and d_cosim, Icarus Verilog, Yosys with
read_slang, and the IHP SG13G2 kit under `PDK_ROOT`. The Python packages are
in `requirements.txt`.

## 5 Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration |
| `rtl/` | counter, its d_cosim wrapper, synthesis script and netlist writer |
| `model/` | measurement code used by the benches' post scripts |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | design review table and design failure notes |

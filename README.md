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

The comparator's tail current rests near 0.2 uA and is boosted more than
ten times only in a window just below VTH, and the OTA's first stage and output sink are boosted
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
ff_hot (ff, 1.32 V, 85 C, bcs passives). They come from one run of `.ci/run`
on a clean clone, which runs `signoff run signoff/pixel.toml` whole, with the
circuits and benches of this commit. A run leaves its figures in
`build/signoff/pixel/spec/values.csv`. "No value" marks a corner where ngspice
stopped with "timestep too small" in one of the bench's runs, which voids that
bench at that corner. Every row marked pending is on the pending list with
its reason, and power and frame_count are specified at tt only.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| linearity_l (% FS) | at most 1 | 0.287 | no value | 0.266 | pending |
| linearity_h (% FS) | at most 1 | 0.242 | no value | 0.235 | pending |
| fs_ratio | 7.76 to 8.24 | 7.952 | no value | 7.971 | pending |
| comparator_delay (ns) | at most 15 | 8.52 | 11.77 | 6.36 | met |
| supply_shift_l (%) | at most 0.2 | 0.372 | no value | 0.273 | pending |
| supply_shift_h (%) | at most 0.2 | 0.053 | no value | 0.212 | pending |
| swing_error (mV, sigma of 30) | at most 4 | no value | | | pending |
| power (uW) | at most 13 | 9.76 | | | met |
| frame_count | 450 to 550 | 499 | | | met |
| miscount (counts) | 0 | 0 | 0 | 0 | met |
| phase_margin_l (deg) | at least 60 | 90.9 | 92.6 | 90.1 | met |
| phase_margin_h (deg) | at least 60 | 83.5 | 89.5 | 74.8 | met |
| phase_margin_reset (deg) | at least 60 | 81.1 | 83.0 | 76.8 | met |
| startup_time (us) | at most 20 | 2.29 | 2.69 | 1.95 | met |
| startup_slow | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| ripple_out_l (mVpp, own row) | at most 8 | 9.62 | no value | 9.01 | pending |
| reset_residue_l (mV, own row) | -1.5 to 1.5 | 16.6 | no value | 21.4 | pending |
| reset_residue_h (mV, own row) | -1.5 to 1.5 | -6.6 | no value | -11.1 | pending |
| noise, model_agreement | | not built | | | pending |
| logic_failures, logic_reset, flow rows | | not built | | | pending |

swing_error has no value because one of its 30 samples stopped at power-up.
The other 29 give a sigma of 5.3 mV, and an earlier set of 30 gave 4.03 mV.
The power is 8.71 uW for the pixel and 1.05 uW for the counter.
The phase margins come from `signoff sim signoff/pixel.toml loop` at each
corner, run after the clean-clone run, once the loop bench's comparator
replica had gained the offset sense device that also loads OUT.

The transfer bench also prints, with no row of their own, the charge per
packet at 50% of full scale, the residues at the end of the reset pulse and
the virtual-ground shift. The comparator bench prints the supply current of
the comparator and idle one-shot with the input far below VTH and 100 mV
below it, which shows the dynamic bias at work.

| Recorded figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| packet charge at 50% FS, range L (fC) | 100.1 | no value | 88.8 |
| packet charge at 50% FS, range H (fC) | 797.8 | no value | 708.7 |
| Cint residue at the end of the pulse, range L (mV) | 0.27 | no value | 0.62 |
| virtual-ground shift, 10 to 90% FS, range H (mV) | -6.3 | no value | -5.8 |
| core supply at rest, one-shot idle (uA) | 0.22 | 0.15 | 0.46 |
| core supply with the input 100 mV below VTH (uA) | 3.42 | 1.74 | 6.05 |
| one-shot pulse (ns) | 56.3 | 74.2 | 44.2 |
| one-shot period with the trigger held high (ns) | 136 | 185 | 103 |
| DC gain of the OTA (dB) | 107.8 | 108.1 | 97.5 |
| bias current, unit PMOS (nA) | 200 | 149 | 270 |

## 3 Use

The main job simulates the whole pixel at tt counting one 1 ms frame at
50 nA in range L, through the sign-off tool, and plots the integrator ramp
and the spikes to `build/frame_ramp.png`:

    make frame

The plot below was made this way by `model/plot_frame.py` from the frame
bench at tt, on the schematic. It shows the ramp of OUT from VREF to VTH and
the SPIKE pulse that each reset gives.

![Integrator ramp and spikes at 50 nA in range L](doc/frame_ramp.png)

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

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

The comparator's tail current rests near 0.25 uA and is boosted twenty
times only in a window just below VTH, and the OTA's first stage and output
sink are boosted only during the slewing part of the reset. Each reset opens
the sensor pin first (ISO), then closes the reset switches (RST) and raises
the boost, drops the boost while RST is still closed, opens RST and closes
ISO last. A self-biased PTAT generator with start-up biases every block. The
comparator and the one-shot are drawn as one cell, `core`, by a script with
the kit's PCells, and every pixel bench simulates its extracted netlist.
A Python model of the spike period, with its parameters taken from block
simulations at each corner, predicts whole-frame counts, overflow, recovery
and noise. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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
| capbank | `cells/capbank.spice` | eight 250 fF MIM units with reset switches, range switches, isolation switch, PMOS clamp on IIN |
| comparator | `cells/comparator.spice` | NMOS pair with a tail boosted near VTH by a 32:1 offset pair, second-stage sink that follows the tail |
| oneshot | `cells/oneshot.spice` | ISO, RST and BOOST sequence from starved timers on MIM capacitors, hold-off re-fire |
| core | `cells/core.spice`, `layout/core.py` | comparator and one-shot, drawn as one cell and extracted |
| ctia, pixel | `cells/ctia.spice`, `cells/pixel.spice` | levels above the leaves |
| counter | `rtl/counter.sv` | free-running Gray counter on SPIKE, captured on FRAME, 10-bit count with overflow |

## 2 Results

The figures below come from one run of `.ci/run` on a clean clone of commit
48ac5dd ("Transfer bench runs twenty periods at 70 and 90% of full scale"),
which runs `signoff run` whole on `signoff/core.toml` and
`signoff/pixel.toml`. The corners are the specification's: tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V,
85 C, bcs passives). The bias, the OTA and the bank are schematics with the
kit's junction areas and estimated wire loads, and the core is its
extracted netlist (capacitance only) in every bench that holds it. The
model rows come from the Python model with its parameters taken from block
simulations at the same corner, and the noise is an estimate from
`.noise`. The source column says which. Every row that is not met is on
the pending list with its figure. Power and frame_count are specified at
tt only, and swing_error over 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| linearity_l (% FS) | at most 1 | 0.457 | 0.876 | 0.411 | pixel, extracted core | met |
| linearity_h (% FS) | at most 1 | 0.322 | 0.340 | 0.306 | pixel, extracted core | met |
| fs_ratio | 7.76 to 8.24 | 7.898 | 7.900 | 7.896 | pixel, extracted core | met |
| comparator_delay, 10 mV overdrive step from VTH − 100 mV (ns), pixel | at most 15 | 11.79 | 12.40 | 10.94 | extracted core | met |
| comparator_delay, 10 mV overdrive step from VTH − 100 mV (ns), core alone | at most 15 | 11.79 | 12.40 | 10.94 | extracted core | met |
| supply_shift_l (%) | at most 0.2 | 0.429 | 0.272 | 0.299 | pixel, extracted core | pending |
| supply_shift_h (%) | at most 0.2 | 0.070 | 0.070 | 0.050 | pixel, extracted core | met |
| swing_error (mV, sigma of 30) | at most 4 | 3.21 | | | pixel, extracted core | met |
| power (uW) | at most 13 | 12.64 | | | pixel, extracted core, counter cells | met |
| noise (LSB rms, estimate from .noise) | at most 0.5 | 0.184 | 0.160 | 0.221 | model | met |
| noise_stretch (LSB rms, estimate from .noise) | 0.25 | 0.184 | 0.160 | 0.221 | model | printed |
| model_agreement (%) | at most 2 | 0.283 | 0.436 | 0.612 | model against pixel, extracted core | met |
| frame_count | 450 to 550 | 484 | | | pixel, extracted core | met |
| miscount (counts) | 0 | 0 | 0 | 0 | pixel, extracted core | met |
| phase_margin_l (deg) | at least 60 | 90.1 | 91.3 | 89.7 | schematic | met |
| phase_margin_h (deg) | at least 60 | 86.7 | 90.2 | 84.3 | schematic | met |
| phase_margin_reset (deg) | at least 60 | 72.8 | 73.1 | 67.7 | schematic | met |
| startup_time (us) | at most 20 | 2.29 | 2.69 | 1.95 | schematic | met |
| startup_slow | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic | met |
| logic_failures (frames, 97 checked) | 0 | 0 | | | RTL in Icarus | met |
| logic_reset (unknown output bits) | 0 | 0 | | | RTL in Icarus | met |
| flow_setup (ns, slow and fast, 5% derate) | at least 0 | 275.48 | | | routed counter | met |
| flow_hold (ns, slow and fast, 5% derate) | at least 0 | 0.154 | | | routed counter | met |
| flow_route (violations) | 0 | 0 | | | routed counter | met |
| ripple_out_l (mVpp, own row) | at most 8 | 8.59 | 12.47 | 9.97 | pixel, extracted core | pending |
| reset_residue_l (mV, own row) | -1.5 to 1.5 | 1.83 | 0.57 | 3.19 | pixel, extracted core | pending |
| reset_residue_h (mV, own row) | -1.5 to 1.5 | -2.12 | -1.71 | -2.12 | pixel, extracted core | pending |
| reverse_clamp (mV, own row) | at most 700 | 541 | 598 | 462 | pixel, extracted core | met |
| reverse_recovery (us, own row) | at most 90 | 71.3 | 68.0 | 72.8 | pixel, extracted core | met |

The core's own configuration passed whole (SIGNOFF PASS: DRC, LVS,
extraction, the comparator delay at every corner and its planted fault).
In the pixel's configuration every bench completed every run at every
corner, the 30 offset samples included, and its three planted faults were
caught. That run ended in SIGNOFF FAIL only because six rows of the
pending list of that commit were met and had to be removed. A second run
of `.ci/run` on a clean clone of commit 35b8324, with those rows removed,
gave the same figures and ended in SIGNOFF OPEN in 50 minutes on 8 cores.
Its open items are the four rows of the pending list. Of the
specification's rows, supply_shift_l misses its limit at every corner. Of
the project's own rows, ripple_out_l misses at every corner,
reset_residue_l at tt and ff_hot and reset_residue_h at every corner. The
reset bench, which drives the CTIA through its reset sequence from
sources, reads the residues within 1.5 mV at every corner (table below),
and the whole pixel with the extracted one-shot leaves about 1 mV more.
The row reads where RST passes 90% of VDD, before the dummies on RSTB,
which an inverter drives, have moved, so part of the RST edge is still
uncompensated there. Two reset switches for the seven units of range H,
which are in parallel, met both rows at every corner in `signoff sim`
runs, but the transfer bench's operating point at ss_cold was then not
found and its range-L linearity read 7.12%, so that change was not kept
(Design Failure Notes 2.13). The
transfer bench now runs twenty periods at 70 and 90% of full scale, so
its last ten periods follow the sensor node's settling at ss_cold (Design
Failure Notes 4.13). The 30 offset samples give an OTA share of 2.97 mV
and a comparator share of 1.85 mV.

The benches also print figures that have no row. The reset bench is not
run by `signoff run`, because no row reads it, and its figures below come
from `signoff sim signoff/pixel.toml reset` at each corner on the same
circuits. The others come from the run above.

| Recorded figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full-scale current, range L / H (nA) | 105.3 / 831.4 | 116.0 / 916.4 | 94.6 / 747.1 |
| DC gain of the OTA (dB) | 110.2 | 110.9 | 97.9 |
| OTA input noise at 1 kHz, estimate from .noise (nV/rtHz) | 455 | 428 | 487 |
| OTA white input noise, estimate from .noise (nV/rtHz) | 95.3 | 92.1 | 99.8 |
| noise per frame, white / flicker part, estimate from .noise (LSB) | 0.123 / 0.137 | 0.103 / 0.123 | 0.149 / 0.164 |
| leakage into the summing node (pA) | -5.6 | -0.8 | -61.1 |
| comparator trip on a 10 mV/us ramp, from VTH (mV) | 0.41 | 0.62 | 0.10 |
| comparator trip on a 0.4 V/us ramp, from VTH (mV) | 6.52 | 6.95 | 5.80 |
| core supply at rest, one-shot idle (uA) | 0.26 | 0.25 | 0.52 |
| core supply with the input 100 mV below VTH (uA) | 4.27 | 3.38 | 5.93 |
| RST pulse on the extracted core (ns) | 197 | 270 | 142 |
| summing-node residue before RST opens, range L / H, reset bench (mV) | 0.60 / -1.08 | 0.00 / -0.78 | 1.28 / -0.79 |
| bias start-up time (us) | 2.29 | 2.69 | 1.95 |

Each bench prints its transient timepoints, accepted and rejected, read from
ngspice's `rusage`. The table gives the sum over each corner's runs against
the simulation budget of the architecture, and a sample's figure for the
offset bench. The model bench's figure holds its block runs and its four
spike runs of the whole pixel.

| Bench | Budget a corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| transfer | 40,000 | 196,960 | 179,014 | 208,604 |
| supply | 120,000 | 374,734 | 354,037 | 395,001 |
| pixel | 50,000 | 101,367 | 92,225 | 106,070 |
| frame | 170,000 | 635,952 | | |
| offset | 3,000 a sample | 2,593 to 2,717 | | |
| power | 10,000 | 7,099 | | |
| comparator | 10,000 | 5,679 | 5,419 | 5,902 |
| startup | 10,000 | 4,112 | 4,112 | 4,095 |
| model | 30,000 | 30,914 | 31,039 | 32,288 |
| reverse | | 33,469 | 33,645 | 33,080 |

The whole `.ci/run` took 55 minutes on 8 cores, set by the frame bench
(40 minutes of one core) and the supply bench (27 to 30 minutes of one
core a corner). Summed from the run folders' file times, the ngspice runs
of the pixel's configuration took 208 minutes of one core, and the model
bench with its planted fault about 21 more, so a 2-core machine needs at
least about 116 minutes, with almost no margin to CI's 120-minute limit.
No run on 2 cores was made. Only the comparator, start-up and power
benches and an offset sample are within their budgets. A steady-state
spike still costs several times the budget's 250 timepoints, because
ngspice lowers its truncation-error tolerance in every bench that holds
the counter (Design Failure Notes 4.1 and 4.10), and the transfer bench's
longer runs at 70 and 90% of full scale (Design Failure Notes 4.13) cost
about 18% more than before.

## 3 Layout of the core

The comparator and the one-shot are drawn as one cell by `layout/core.py`
with the kit's PCells. NMOS stand under a Metal3 routing channel and PMOS,
mirrored, over it, each block over a channel of its own height. The input
pair is common-centroid (ABBA) with dummies, inside a substrate ring and an
n-well guard ring, and the 32:1 offset pair and the boost mirror are
interdigitated. `signoff run signoff/core.toml` passes DRC and LVS, and the
comparator delay on the extracted core is met at every corner. The cell is
about 300 x 33 um. The picture below was made from the built GDS by
`layout/plot.py` (`make doc/core_layout.png`).

![Layout of the core](doc/core_layout.png)

## 4 Use

The main job simulates the whole pixel at tt on the extracted core, powering
up with the sensor on and counting short frames in both ranges, and plots the
integrator ramp and the spikes to `build/pixel_ramp.png`. It takes about
7 minutes of one core:

    make pixel

The plot below was made this way by `model/plot_frame.py` from the pixel
bench at tt in the run above. OUT ramps from VREF to VTH, and each reset
returns it to VREF while the sensor pin is isolated.

![Integrator ramp and spikes at 90 nA in range L](doc/pixel_ramp.png)

The tests build the counter and run the tests of the model and the
measurement code:

    make test

`make signoff` runs the whole sign-off, which CI runs through `.ci/run`, and
`make crossings` runs the block benches at the corner crossings, outside CI
(`doc/crossings.rst`). `make frame` runs the 1 ms frame bench alone, and
`make flow` the counter through the stock OpenROAD flow. `make records`
runs the model bench at every corner and writes the model's long records to
`doc/records/`, and `make plots` draws the datasheet's curves from those
records and a sign-off run's `values.csv`.

## 5 Tools

The project needs the `signoff` command, which runs every bench at the
corners of the locked limits and holds each figure to its limit, and checks
the drawn core's DRC, LVS and extraction. Only a run that ends in SIGNOFF
PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, all of
them on the pending list `signoff/pending`.

It also needs ngspice 45 with OSDI and d_cosim, Icarus Verilog, Yosys with
read_slang, KLayout with its Python module, OpenROAD with the stock
OpenROAD-flow-scripts under `FLOW_HOME`, and the IHP SG13G2 kit under
`PDK_ROOT`. The Python packages are in `requirements.txt`.

## 6 Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration, and the counter's two Icarus testbenches |
| `rtl/` | counter, its d_cosim wrapper, synthesis script and netlist writer |
| `flow/` | the counter through the stock OpenROAD flow: script, settings and constraints |
| `layout/` | the core's layout script and its picture script |
| `model/` | the pixel's model, its bench and records, the logic bench's driver, measurement code used by the benches' post scripts, and the plots |
| `signoff/` | sign-off configurations, the copied limits and the pending list |
| `crossings/` | configuration of the corner crossings, run outside CI |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/`, and in `tests/cases/stops/` the decks that reproduce the one-shot's "timestep too small" stops alone (run by hand, not by CI) |
| `doc/` | design review table, design failure notes, crossing results, plots |

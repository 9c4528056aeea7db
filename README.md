# mellowpass

mellowpass is a fully differential second-order gm-C Butterworth low-pass
filter for SKY130, built as a hard macro ahead of a sigma-delta converter. Its
cutoff is trimmed in production to 200 kHz by a 5-bit capacitor array. It runs
from 1.62 V to 1.98 V over -20 C to 85 C and draws 0.145 mW at the typical
corner (extracted gm_cell, the sign-off run of section 3).

## 1 Design

Four identical transconductor cells and two integrating nodes form a
two-integrator loop. Each cell is a degenerated LVT NMOS pair with LVT PMOS
loads and its own continuous-time CMFB. Q rests on the capacitor ratio C2 / C1 and on
four copies of one cell, so it holds over process. The cutoff follows Gm / C
and is trimmed by capacitance alone. The signal path is shown below, where each
arrow is a differential pair of nets.

```
                 +---------------- gm2 (v2 to v1, inverting) ---------------+
                 |                                                           |
 INP/INN --> gm1 --> node v1 ---------> gm3 --> node v2 ---------------------+--> OUTP/OUTN
                     fixcap1 + trimcap         fixcap2 + 2 trimcap + load
                     ^        |
                     +- gm4 --+  damping, v1 to v1, inverting

 IREF --> bias --> IB1..IB4 --> tail and CMFB units of each cell
 VCM  --> every CMFB          TRIM0..TRIM4 --> every trimcap
```

The transconductor is sized by the local monomial technique. A first-order
point from gm/ID tables, a 64-run designed experiment within +-10% of it,
monomial fits of Gm, output conductance, cubic coefficient, noise and offset,
and a geometric program solved by scipy's linprog in log space give the sizes.
The flow and its generated report are in flow/ (`make size`).

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| ota | cells/ota.spice | LVT pair, two res_high_po halves of four segments to one tail node, four tail units, LVT PMOS loads |
| cmfb | cells/cmfb.spice | two NMOS sensing pairs against VCM, diode load driving VCMFB |
| gm_cell | cells/gm_cell.spice, layout/gm_cell.py | ota, cmfb and the cell's bias diode; drawn, and extracted in every bench |
| trimcap | cells/trimcap.spice | 31 unit MIMs in binary bits, NMOS bottom-plate switches |
| fixcap1, fixcap2 | cells/fixcap1.spice, cells/fixcap2.spice | fixed integrating capacitance of v1 and v2 from the same unit MIM |
| bias | cells/bias.spice | reference diode on IREF and PMOS mirrors to the four cells |
| mellowpass | cells/mellowpass.spice | the biquad core (biquad), whose CMFB outputs mellowpass joins to the load gates |

The capacitor netlists are typed out by cells/capacitors.py and the ota by the
sizing flow (flow/cell.py), each committed beside its generator. Every other
netlist is hand-written. The layout of gm_cell is drawn by the gdstk script
layout/gm_cell.py at build time, and no GDS is committed.

## 2 Use

The sign-off tool `signoff` must be installed on the machine, together with
ngspice, Magic, Netgen, KLayout and the SKY130 PDK under $PDK_ROOT. It judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list signoff/pending.

Set-up and the full test (unit tests, the layout built from its script, then
`signoff run` on every configuration in signoff/) are two commands:

```
make setup
make test
```

`make plots` remakes the curves in doc/, `make layout-figure` the picture of
the layout, and `make size` reruns the sizing flow. `make yield` runs the 200
draws of the trim yield on their own and prints the yield and every miss, as
`make test` does after its sign-off run. `make headroom` and `make crossings`
run the configurations in offline/, outside CI, and their results are in
doc/crossings.rst. CI runs .ci/run, which installs the packages and calls
`make test`.

The Python model of the filter (mellowpass/model.py) solves the biquad's nodal
equations with each cell's Gm, output conductance, input and output
capacitance, cubic term and noise, taken from block runs of the extracted
gm_cell, the bias block and the capacitor cells at the run's corner
(mellowpass/blocks.py). The model bench compares its trimmed cutoff with the
transistor filter, and the yield bench trims 200 draws of process and
mismatch. Both are described in section 6 of the datasheet (doc/datasheet.rst).

## 3 Results

The figures below come from the clean-clone run of .ci/run on 2026-12-25
recorded in doc/ci.rst (`signoff run signoff/gm_cell.toml`, SIGNOFF PASS, and
`signoff run signoff/mellowpass.toml`, SIGNOFF OPEN, every row met and one
planted fault a listed miss). Rows marked model come from the Python model,
whose parameters come from block runs of the same netlists. Every filter bench simulated the extracted gm_cell
(capacitance only) with the schematics of bias, trimcap, fixcap1 and fixcap2,
which is why the sign-off table calls these rows "met on the schematic". Each
figure is the one nearest the limit, first over the tt runs (both supply and
temperature ends where the row asks for them) and then over every corner.
Where a row draws mismatch samples, the last column gives the sigma or the
worst sample.

| Row | Limit | Worst at tt | Worst at any corner | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical (rejection, 10 kHz over 2 MHz) | >= 30 dB | 40.2 dB | 40.2 dB | | extracted gm_cell | met |
| function | >= 30 dB | 39.3 dB | 39.1 dB | | extracted gm_cell | met |
| trim_cutoff (error after trim) | -3 to 3 % | 0.56 % | -1.44 % | worst of 20: -1.28 % | extracted gm_cell | met |
| trim_reach_top (code 0 cutoff) | >= 200 kHz | 256.2 kHz | 206.7 kHz | | extracted gm_cell | met |
| trim_reach_bottom (code 31 cutoff) | <= 200 kHz | 148.5 kHz | 190.3 kHz | | extracted gm_cell | met |
| trim_step | <= 2.5 % | 2.39 % | 2.40 % | worst of 20: 2.39 % | extracted gm_cell | met |
| noise (1 kHz to 1 MHz) | <= 120 uVrms | 51.5 uVrms | 55.1 uVrms | | extracted gm_cell | met |
| noise_stretch | <= 80 uVrms | 51.5 uVrms | 55.1 uVrms | | extracted gm_cell | met (stretch) |
| thd (10 kHz, 300 mVpp) | <= -40 dBc | -61.7 dBc | -58.7 dBc | | extracted gm_cell | met |
| thd_stretch | <= -46 dBc | -61.7 dBc | -58.7 dBc | | extracted gm_cell | met (stretch) |
| cmfb_pm | >= 55 deg | 62.0 deg | 58.6 deg | worst of 20: 61.8 deg | extracted gm_cell | met |
| cmfb_vocm | 0.85 to 0.95 V | 0.899 V | 0.899 V | worst of 20: 0.909 V | extracted gm_cell | met |
| startup | <= 200 us | 15.5 us | 16.4 us | | extracted gm_cell | met |
| offset (sigma of 50 samples) | <= 4 mV | 3.21 mV | 3.21 mV | sigma at tt | extracted gm_cell | met |
| power | <= 0.5 mW | 0.145 mW | 0.145 mW | | extracted gm_cell | met |
| model_agreement (model against transistors, trimmed code) | -3 to 3 % | +0.086 % | +0.092 % | | model and extracted gm_cell | met |
| passband_shape (project row) | -0.2 to 0.2 dB | 0.097 dB | 0.108 dB | worst of 20: 0.110 dB | extracted gm_cell | met |
| passband_gain (project row) | 0.95 to 1.05 | 0.971 | 0.970 | | extracted gm_cell | met |
| cmfb_gain (project row, 1 kHz) | >= 40 dB | 42.4 dB | 42.2 dB | | extracted gm_cell | met |
| cmfb_crossover (project row) | >= 100 kHz | 234 kHz | 205 kHz | | extracted gm_cell | met |
| offset_extremes (project row, sigma of 50 samples) | <= 4 mV | | 3.69 mV (ss) | sigma at ss and ff | extracted gm_cell | met |
| trim_yield (project row, 200 draws) | >= 99 % | | | 100 %, worst error -1.74 % | model | met |
| model_trim_step (project row) | <= 2.5 % | 2.34 % | 2.36 % | | model | met |
| cell_cmfb_pm (gm_cell configuration) | >= 55 deg | 60.5 deg | 57.0 deg | | extracted gm_cell | met |

The mismatch column of trim_cutoff, trim_step, cmfb_pm, cmfb_vocm and
passband_shape comes from the project rows of the same name with the suffix
_mismatch (10 samples at tt and 27 C at each supply end, every sample held).
The project rows passband_shape and passband_gain hold the filter's shape and
its signed passband gain, which no ratio of the locked rows can see, and
cmfb_gain and cmfb_crossover hold the common-mode loops' gain and bandwidth.

The physical figures of the drawn gm_cell, from the same run of
signoff/gm_cell.toml, are listed in the following table.

| Check | Result |
|---|---|
| Area | 4621 um^2 (44.10 um x 104.80 um) |
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS | match |
| Extracted wiring capacitance | 627 fF |
| Planted layout fault (an open degeneration half) | caught by LVS |

The planted circuit faults of the same run are listed in the following table
(doc/failures.rst, section 4).

| Fault | Slip | Row | Result |
|---|---|---|---|
| fault_circuit | gm1 drives the output node in place of v1 | function_typical | caught |
| fault_circuit_model | trim bit 3 one unit short | model_trim_step | caught |
| uncrossed_damping | gm4's inputs not crossed, the filter latches | function_typical | listed miss |

The stages of each block are listed in the following table.

| Block | Schematic | Layout | DRC | LVS | Extraction | Model |
|---|---|---|---|---|---|---|
| gm_cell (ota, cmfb) | done | done | clean | match | capacitance | block runs |
| bias | done | not drawn | | | | block runs |
| trimcap, fixcap1, fixcap2 | generated | not drawn | | | | block runs |
| mellowpass | done | not drawn | | | | nodal model |

The runs at the crossings of the ranges and the headroom of every device are
recorded in doc/crossings.rst.

## 4 Open items

The list signoff/pending holds the second, 50 kHz bandwidth, which the
specification names as later work, and one planted fault kept as a listed miss:
with gm4's inputs not crossed the filter latches, and the function rows'
rejection ratio does not see it (doc/failures.rst, section 4). Design failures
met so far, with cause and fix, are in doc/failures.rst, and the design review
table is in doc/design_review.rst.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the subcircuits and the capacitor script |
| layout/ | the gdstk script that draws gm_cell |
| benches/ | ngspice decks of the sign-off benches and their shared fixture |
| mellowpass/ | measurement routines, bench post-processing, the trim tester, the model, its block runs and its benches |
| flow/ | the sizing flow and its report |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| offline/ | configurations of the runs outside CI (headroom, crossings) |
| tests/ | unit tests, test inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, curves |

# mellowpass

mellowpass is a fully differential second-order gm-C Butterworth low-pass
filter for SKY130, built as a hard macro ahead of a sigma-delta converter. It
has two bandwidths, selected by the BW50 pin: 200 kHz with BW50 low and 50 kHz
with BW50 high. In each mode the cutoff is trimmed in production by a 5-bit
capacitor array, and the host keeps one code a mode. It runs from 1.62 V to
1.98 V over -20 C to 85 C and draws 0.180 mW in the 200 kHz mode and
0.127 mW in the 50 kHz mode at the typical corner (extracted gm_cell, the
sign-off run of section 3). The BW50 pin is buffered inside the macro on its
own supply and pulled down, so a driver on a lower supply selects the mode
fully and an open pin selects 200 kHz.

## 1 Design

Four identical transconductor cells and two integrating nodes form a
two-integrator loop. Each cell is a degenerated LVT NMOS pair with LVT PMOS
loads and its own continuous-time CMFB. Q rests on the capacitor ratio C2 / C1
and on four copies of one cell, so it holds over process. The cutoff follows
Gm / C and is trimmed by capacitance alone. The 50 kHz mode divides every
cell's Gm by four inside the cell and leaves the capacitors alone: the
degeneration grows to four times its resistance, three of the four tail units
switch off and the two load units of each side go from parallel to series, so
every signal-path device keeps its current density and gate area in both
modes. The signal path is shown below, where each arrow is a differential
pair of nets.

```
                 +---------------- gm2 (v2 to v1, inverting) ---------------+
                 |                                                           |
 INP/INN --> gm1 --> node v1 ---------> gm3 --> node v2 ---------------------+--> OUTP/OUTN
                     cap_v1                    cap_v2 + load
                     ^        |
                     +- gm4 --+  damping, v1 to v1, inverting

 IREF --> bias --> IB1..IB4 --> tail and CMFB units of each cell
 BW50 --> bias (two inverters, pull-down) --> MODE50, MODE200 --> mode switches of each cell
 VCM  --> every CMFB          TRIM0..TRIM4 --> both capacitor arrays
```

The transconductor is sized by the local monomial technique. A first-order
point from gm/ID tables, a 64-run designed experiment within +-10% of it with
every sample simulated in both modes, monomial fits of Gm, output conductance,
cubic coefficient, noise and offset for each mode, and a geometric program
solved by scipy's linprog in log space, which minimises the 200 kHz tail
current under both modes' constraints, give the sizes. The flow and its
generated report are in flow/ (`make size`).

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| ota | cells/ota.spice | LVT pair; two res_high_po halves of 16 segments to one tail node, of which switches XW short 12 at 200 kHz; four tail units, three of them switched off at 50 kHz; two LVT PMOS load units a side, in parallel at 200 kHz and in series at 50 kHz, through switches that do not leak at ff and 85 C and whose on-resistance does not follow VDD (design notes, 1.17) |
| cmfb | cells/cmfb.spice | two NMOS sensing pairs against VCM, each on two tail units, and a diode of two load units driving VCMFB, the same in both modes |
| gm_cell | cells/gm_cell.spice, layout/gm_cell.py | ota, cmfb and the cell's bias diode; drawn, and extracted in every bench |
| cap_v1, cap_v2 | cells/cap_v1.spice, cells/cap_v2.spice, layout/cap_array.py | the integrating capacitors of node v1 and of node v2, both sides: a fixed part of 40 (70) unit MIMs a side and a 5-bit binary trim of 31 (62) units a side, each trim unit with its own NMOS bottom-plate switch; drawn in a common-centroid array with a dummy ring, and extracted in every bench |
| bias | cells/bias.spice, layout/bias.py | reference diode on IREF, PMOS mirrors to the four cells, the buffer of two inverters that makes MODE200 and MODE50 from the BW50 pin on the macro's supply, and the pin's pull-down; drawn, and extracted in every bench |
| mellowpass | cells/mellowpass.spice | the biquad core (biquad), whose CMFB outputs mellowpass joins to the load gates |

The capacitor netlists are typed out by cells/capacitors.py and the ota and the
cmfb by the sizing flow's writer (flow/cell.py), each committed beside its
generator. The layout script reads every device size from these netlists.
Every other netlist is hand-written. The layouts of gm_cell, the two capacitor
arrays and the bias block are drawn by the gdstk scripts in layout/ at build
time, and no GDS is committed.

## 2 Use

The sign-off tool `signoff` must be installed on the machine, together with
ngspice, Magic, Netgen, KLayout and the SKY130 PDK under $PDK_ROOT. It judges
every figure against the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list signoff/pending.

Set-up and the full test (unit tests, the layouts built from their scripts and
extracted for the filter's benches by `make simulated`, then
`signoff run` on every configuration in signoff/) are two commands:

```
make setup
make test
```

`make plots` remakes the curves in doc/, `make layout-figure` the pictures of
the layouts, `make size` reruns the sizing flow, `make size-check` reruns it and
fails unless it writes exactly the committed cells and report (`make release`
runs it before `make test`), and `make memory` runs each
bench once at tt under GNU time for the largest simulator process (CI note,
section 4). `make yield` runs the 200 draws of the 200 kHz trim yield on their
own and prints the yield and every miss, as `make test` does after its
sign-off run. `make mismatch50k` runs the 50 kHz mode's 20 trim mismatch
samples and 200 yield draws, `make yield-box` the 200 yield draws of each mode
with the process drawn uniformly between the corner files in place of the
kit's statistics, `make offset500` the offset rows' points with
500 samples each, `make mode-mismatch` the mode change on ten mismatch
samples, and `make headroom` and `make crossings` run the
other configurations in offline/; these run outside CI, and their results are
in the datasheet and in the crossings and headroom note. CI runs .ci/run,
which installs the packages and calls `make test`.

The Python model of the filter (mellowpass/model.py) solves the biquad's nodal
equations with each cell's Gm, output conductance, input and output
capacitance, cubic term and noise, taken from block runs of the extracted
gm_cell, the bias block and the capacitor cells at the run's corner and mode
(mellowpass/blocks.py). The model bench compares its trimmed cutoff with the
transistor filter in both modes, and the yield bench trims 200 draws of
process and mismatch. Both are described in section 6 of the datasheet.

## 3 Results

The figures below come from the clean-clone run of .ci/run of commit 039bfbd
on 2026-12-26 recorded in the CI note, section 1. In it, `signoff run` of
gm_cell, bias, cap_v1, cap_v2 and mellowpass all ended SIGNOFF PASS, every row
was met in both modes and every planted fault was caught. That run took 30.8
minutes and 218.3 core-minutes, under CI's cap of 220 but over its aim of 30
minutes and 200 core-minutes, and a second run of the same netlists (0496bec)
took 26.0 minutes and 183.9 core-minutes with the same figures (section 4).
The 50 kHz trim mismatch samples and yield come from the run of `make
mismatch50k`, and the yields with the process drawn uniformly between the
corners from the run of `make yield-box`, both recorded in the datasheet,
section 5.

Netlist source: every filter bench simulated gm_cell, the bias block and both
capacitor arrays as drawn and extracted with their capacitance, and 50 fF for
each of the four inter-block wires of node v1 and the output, which are not
drawn yet. Each extracted netlist is Magic's less the block's shorted dummies,
which changes no node (datasheet, section 10). The model rows come from the
Python model, whose parameters come from block runs of the same extracted
netlists. Each figure is the one nearest the limit, first over the tt runs
(both supply and temperature ends where the row asks for them) and then over
every corner. The 50 kHz rows are project rows with the specification's
limits, and a limit that follows the filter's own frequency is given for each
mode, 200 kHz first. The mismatch column gives the worst of the fixed-seed
samples of the rows with the suffix _mismatch (10 samples at tt and 27 C at
each supply end, every sample held).

| Row | Limit | 200 kHz, tt | 200 kHz, any corner | 50 kHz, tt | 50 kHz, any corner | Mismatch, worst sample | Status |
|---|---|---|---|---|---|---|---|
| function_typical (rejection at tt, 1.8 V, 27 C) | >= 30 dB | 40.4 dB | 40.4 dB | | | | met |
| function (rejection, two tones) | >= 30 dB | 39.4 dB | 39.2 dB | 39.4 dB | 39.1 dB | | met |
| trim_cutoff (error after trim) | -3 to 3 % | -1.29 % | -1.69 % | +0.99 % | +0.99 % | 200 kHz: -1.37 %; 50 kHz: +1.15 % (make mismatch50k) | met |
| trim_reach_top (code 0 cutoff) | >= 200 kHz, >= 50 kHz | 253.8 kHz | 206.2 kHz | 64.4 kHz | 52.3 kHz | | met |
| trim_reach_bottom (code 31 cutoff) | <= 200 kHz, <= 50 kHz | 149.4 kHz | 190.8 kHz | 37.8 kHz | 48.3 kHz | | met |
| trim_step | <= 2.5 % | 2.38 % | 2.42 % | 2.38 % | 2.43 % | 200 kHz: 2.39 % | met |
| noise (1 kHz to 1 MHz) | <= 120 uVrms | 51.5 uVrms | 55.3 uVrms | 49.3 uVrms | 53.3 uVrms | | met |
| noise_stretch | <= 80 uVrms | 51.5 uVrms | 55.3 uVrms | 49.3 uVrms | 53.3 uVrms | | met (stretch) |
| thd (10 kHz, 300 mVpp) | <= -40 dBc | -62.0 dBc | -58.9 dBc | -51.2 dBc | -47.9 dBc | | met |
| thd_stretch | <= -46 dBc | -62.0 dBc | -58.9 dBc | -51.2 dBc | -47.9 dBc | | met (stretch) |
| cmfb_pm | >= 55 deg | 62.8 deg | 59.5 deg | 79.9 deg | 78.2 deg | 200 kHz: 62.6 deg | met |
| cmfb_vocm | 0.85 to 0.95 V | 0.8981 V | 0.8981 V | 0.9032 V | 0.9040 V | 200 kHz: 0.8945 V | met |
| startup | <= 200 us | 15.5 us | 16.5 us | 36.3 us | 39.6 us | | met |
| offset (sigma of 50 samples, tt) | <= 4 mV | 2.73 mV | 2.73 mV | 2.60 mV | 2.60 mV | | met |
| power (tt) | <= 0.5 mW | 0.180 mW | 0.180 mW | 0.127 mW | 0.127 mW | | met |
| model_agreement (model against transistors, trimmed code) | -3 to 3 % | +0.089 % | +0.094 % | +0.016 % | -0.046 % | | met |
| passband_shape (project row) | -0.2 to 0.2 dB | +0.124 dB | +0.141 dB | +0.106 dB | +0.115 dB | 200 kHz: +0.151 dB | met |
| passband_gain (project row, signed) | 0.95 to 1.05 | 0.972 | 0.970 | 0.972 | 0.970 | | met |
| cmfb_gain (project row, 1 kHz and 250 Hz) | >= 40 dB | 43.7 dB | 43.4 dB | 45.7 dB | 45.4 dB | | met |
| cmfb_crossover (project row) | >= 100 kHz, >= 25 kHz | 237.4 kHz | 210.2 kHz | 61.0 kHz | 54.5 kHz | | met |
| offset_extremes (project row, sigma of 50 at ss and ff) | <= 4 mV | | 3.09 mV (ss) | | 2.96 mV (ss) | | met |
| model_trim_step (project row, model) | <= 2.5 % | 2.34 % | 2.38 % | 2.34 % | 2.38 % | | met |
| trim_yield (project row, 200 draws, model) | >= 99 % | | | | | kit statistics, 200 kHz: 100 %, worst error -1.63 %; 50 kHz: 100 %, worst error -1.45 % (make mismatch50k); uniform between the corners: 100 % in both modes, worst errors -1.71 % and -1.59 % (make yield-box) | met |
| mode_change (project row, both edges of BW50, against the part's own final values) | <= 200 us | 0.31 us | 0.84 us | | | | met |
| supply_rejection (project row, output common mode, 1 V on VDD at 1 kHz) | >= 30 dB | 47.9 dB | 47.6 dB | 48.4 dB | 48.1 dB | | met |
| mode_pin_low_drive_50k (project row, BW50 at 1.62 V, VDD 1.98 V, ff, 85 C) | 0.85 to 0.95 V | | | | 0.9025 V | | met |
| function_pin_open, cutoff_pin_open, power_pin_open (project rows, BW50 open, tt) | >= 30 dB, 194 to 206 kHz, <= 0.5 mW | 40.4 dB, 198.9 kHz, 0.180 mW | | | | | met |
| cell_cmfb_pm (gm_cell configuration) | >= 55 deg | 61.2 deg | 57.6 deg | 79.1 deg | 77.1 deg | | met |

The figures nearest their limits are listed in the following table, with the
margin taken as the distance from the figure to its limit over the limit.

| Row | Mode and column | Figure | Limit | Margin |
|---|---|---|---|---|
| passband_gain | 50 kHz, any corner (ff, 85 C, 1.62 V) | 0.970 | >= 0.95 | 2.13 % |
| passband_gain | 200 kHz, any corner (ff, 85 C, 1.62 V) | 0.970 | >= 0.95 | 2.14 % |
| trim_step | 50 kHz, any corner (ss, -20 C, 1.62 V) | 2.43 % | <= 2.5 % | 2.88 % |
| trim_step | 200 kHz, any corner (ss, -20 C, 1.98 V) | 2.42 % | <= 2.5 % | 3.03 % |
| trim_reach_top | 200 kHz, any corner (ss, 1.62 V) | 206.2 kHz | >= 200 kHz | 3.10 % |
| trim_reach_bottom | 50 kHz, any corner (ff, 1.98 V) | 48.3 kHz | <= 50 kHz | 3.49 % |

The trim step and the code-31 reach moved nearer their limits when the
arrays were drawn, because every off trim unit now carries its own extracted
bottom-plate wiring, and the fixed parts were cut to 40 and 70 units a side
to hold the code-0 reach (design notes, 1.21). The trim yield, 200 of 200 draws against 99 %, is
left out of the table: it cannot rise further, and its distance from the
limit counts the misses that the limit allows (two in 200), not how near a
figure is to failing. The 50 kHz THD sits 4.10 % from its stretch limit
(-47.9 dBc against -46 dBc), and every other figure of the results table is
at least 4.4 % from its limit. The project rows passband_shape and
passband_gain hold the filter's shape and its signed passband gain, which no
ratio of the locked rows can see, cmfb_gain and cmfb_crossover hold the
common-mode loops' gain and bandwidth, mode_change holds the settling after a
change of mode with a 100 mV differential input and the host's code of the
new mode written at the same instant, supply_rejection holds the output
common mode against a ripple on VDD, and the pin rows hold the BW50 buffer
and its pull-down. A zero mode_change figure means that the output never left
its bands, which happens at 10 of the 24 edges of the CI run.

The output offset of 500 mismatch samples at the offset rows' points (at
most 3.14 mV, ss in the 50 kHz mode, against the 3.4 mV that leaves the
50-sample rows their margin), from `make offset500`, and the mode change on
ten mismatch samples at both supply ends (at most 4.89 us), from `make
mode-mismatch`, both run on 2026-12-26 on the clean clone of the CI run of
039bfbd, are recorded in the datasheet, section 4.

The physical figures of the drawn blocks, from the same CI run, are listed
in the following table.

| Check | gm_cell | bias | cap_v1 | cap_v2 |
|---|---|---|---|---|
| Size | 45.35 x 199.52 um | 49.06 x 31.80 um | 187.53 x 204.88 um | 241.53 x 273.62 um |
| Area | 9048.0 um^2 | 1560.4 um^2 | 38 420 um^2 | 66 089 um^2 |
| DRC, KLayout deck and Magic full rules | 0 errors | 0 errors | 0 errors | 0 errors |
| LVS | match, 67 devices, 12 ports | match, 15 devices, 10 ports | match, 204 devices, 8 ports | match, 388 devices, 8 ports |
| Extracted wiring capacitance | 1193 fF | 216 fF | 1988 fF | 4175 fF |
| Row of the block alone | cell_cmfb_pm, 57.6 deg (>= 55) | current_error, 4.03 % (<= 5 %) | linearity, 0.073 LSB (<= 0.1) | linearity, 0.088 LSB (<= 0.1) |
| Planted layout fault | an open degeneration half, caught by LVS | | a trim unit in every column on the VSS track, caught by LVS | |

The planted circuit faults of the same run are listed in the following table
(design notes, section 4).

| Fault | Slip | Row | Clean | Faulted | Result |
|---|---|---|---|---|---|
| fault_circuit | gm1 drives the output node in place of v1 | function_typical | 40.4 dB | 25.0 dB | caught |
| fault_circuit_model | trim bit 3 one unit short a side | model_trim_step | 2.38 % | 3.42 % | caught |
| uncrossed_damping | gm4's inputs not crossed, the filter latches | function_typical | 40.4 dB | 10.5 dB | caught |
| damping_cell_mode_swapped | gm4's mode lines swapped, it runs in the other mode | passband_shape | +0.141 dB | +5.88 dB | caught |

The stages of each block are listed in the following table.

| Block | Schematic | Layout | DRC | LVS | Extraction | Model |
|---|---|---|---|---|---|---|
| gm_cell (ota, cmfb), both modes | done | done | clean | match | capacitance | block runs, both modes |
| bias (with the BW50 buffer and pull-down) | done | done | clean | match | capacitance | block runs |
| cap_v1, cap_v2 | generated | done | clean | match | capacitance | block runs |
| mellowpass (biquad top cell) | done | not drawn | | | | nodal model, both modes |

The runs at the crossings of the ranges and the headroom of every device, in
both modes, are recorded in the crossings and headroom note.

## 4 Open items

Every row of the specification is met in both modes. Two items are open.

- CI's cost. The clean-clone run of 039bfbd took 30.8 minutes and 218.3
  core-minutes, under the cap of 220 core-minutes but over the aim of 30
  minutes and 200 core-minutes. A second run of the same netlists (0496bec),
  an hour later on the same machine, took 26.0 minutes and 183.9
  core-minutes, inside the aims. The last run (1fdcb15, the same netlists)
  took 31.5 minutes and 225.3 core-minutes, over the cap, so CI does not
  hold the cap reliably on this machine. The first run with the
  blocks drawn (4408d64) took 268.6 core-minutes. Measured on the same day
  and load, the drawn arrays add about 28% to a transient run, most of it in
  their 1932 extracted wiring capacitors. Commit f7b6736, which the run of
  039bfbd holds, leaves the drawn cells' shorted dummies out of the filter's
  netlists, which changes no node. The CI note, sections 1 and 1.1, gives the
  measurements and the savings still open.
- The list signoff/pending holds one item of the project's own: the biquad's
  top cell is not drawn yet, so the macro is signed off with its four blocks
  each drawn and extracted alone and 50 fF estimated for each inter-block
  wire of v1 and the output. The common-mode benches run on the hand-written
  biquad with the extracted blocks (design review, finding M2). Drawing the
  macro whole is the next work.

The sizing flow's reproduction check runs in `make release` and not in CI
(CI note, section 1.2). Design failures met so far, with cause and fix, are
in the design notes, and the findings of the reviews are in the design
review, section 2.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the subcircuits and the capacitor script |
| layout/ | the gdstk scripts that draw gm_cell, the capacitor arrays and the bias block, and the script that leaves the shorted dummies out of their extracted netlists for the filter's benches |
| benches/ | ngspice decks of the sign-off benches and their shared fixture |
| mellowpass/ | measurement routines, bench post-processing, the trim tester, the model, its block runs and its benches |
| flow/ | the sizing flow and its report |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| offline/ | configurations of the runs outside CI (headroom, crossings, the 50 kHz mismatch and yield, the yields with the process drawn uniformly, the 500 offset samples and the mode change on mismatch samples) |
| tests/ | unit tests, test inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, CI note, curves |

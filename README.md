# mellowpass

mellowpass is a fully differential second-order gm-C Butterworth low-pass
filter for SKY130, built as a hard macro ahead of a sigma-delta converter. Its
cutoff is trimmed in production to 200 kHz by a 5-bit capacitor array. It runs
from 1.62 V to 1.98 V over -20 C to 85 C and draws 0.145 mW at the typical
corner (schematic, the sign-off run of section 3).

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
the layout, and `make size` reruns the sizing flow. `make headroom` and
`make crossings` run the configurations in offline/, outside CI, and their
results are in doc/crossings.rst. CI runs .ci/run, which installs the packages
and calls `make test`.

## 3 Results

The figures below come from one full `signoff run signoff/mellowpass.toml` on
the schematic (no layout is drawn yet), run on 2026-12-25. It ended SIGNOFF
OPEN, with the model row as its only open item. Each figure is the one
nearest the limit, first over the tt runs (both supply and temperature ends
where the row asks for them) and then over every corner.

| Row | Limit | Worst at tt | Worst at any corner | Status |
|---|---|---|---|---|
| function_typical (rejection, 10 kHz over 2 MHz) | >= 30 dB | 40.2 dB | 40.2 dB | met |
| function | >= 30 dB | 39.9 dB | 39.7 dB | met |
| trim_cutoff (error after trim) | -3 to 3 % | 1.40 % | 1.40 % | met |
| trim_reach_top (code 0 cutoff) | >= 200 kHz | 260.1 kHz | 209.6 kHz | met |
| trim_reach_bottom (code 31 cutoff) | <= 200 kHz | 149.3 kHz | 191.5 kHz | met |
| trim_step | <= 2.5 % | 2.42 % | 2.44 % | met |
| noise (1 kHz to 1 MHz) | <= 120 uVrms | 62.6 uVrms | 67.1 uVrms | met |
| noise_stretch | <= 80 uVrms | 62.6 uVrms | 67.1 uVrms | met (stretch) |
| thd (10 kHz, 300 mVpp) | <= -40 dBc | -61.9 dBc | -58.6 dBc | met |
| thd_stretch | <= -46 dBc | -61.9 dBc | -58.6 dBc | met (stretch) |
| cmfb_pm | >= 55 deg | 65.3 deg | 62.7 deg | met |
| cmfb_vocm | 0.85 to 0.95 V | 0.893 V | 0.891 V | met |
| startup | <= 200 us | 19.5 us | 20.3 us | met |
| offset (sigma of 50 samples) | <= 4 mV | 3.24 mV | 3.24 mV | met |
| power | <= 0.5 mW | 0.145 mW | 0.145 mW | met |
| model_agreement | -3 to 3 % | none | none | open, the model is not built yet |
| passband_shape (project row) | -0.2 to 0.2 dB | 0.064 dB | 0.066 dB | met |
| passband_gain (project row) | 0.95 to 1.05 | 0.973 | 0.972 | met |

The offset row draws its mismatch samples at the typical corner only. The two
project rows hold the filter's shape and its signed passband gain, which no
ratio of the locked rows can see.

## 4 Open items

The list signoff/pending holds every part of the specification not built yet:
the Python model and its bench, the 200-draw trim yield, the drawn gm_cell and
its analog configuration, the planted faults and the runs at the crossings of
the ranges. Design failures met so far, with cause and fix, are in
doc/failures.rst, and the design review table is in doc/design_review.rst.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the hand-written subcircuits and the capacitor script |
| benches/ | ngspice decks of the sign-off benches and their shared fixture |
| mellowpass/ | measurement routines, bench post-processing, the trim tester |
| flow/ | the sizing flow and its report |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes, curves |

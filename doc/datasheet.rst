====================
mellowpass datasheet
====================

1 Description
=============

mellowpass is a fully differential second-order gm-C Butterworth low-pass
filter on SKY130, a hard macro for the anti-alias slot ahead of a sigma-delta
converter. It has two bandwidths, selected by the BW50 pin: 200 kHz with BW50
low and 50 kHz with BW50 high. In each mode the cutoff is trimmed in
production by a 5-bit binary capacitor array whose code is held on five pins,
and each mode has its own code. The filter runs from 1.62 V to 1.98 V and from
-20 C to 85 C and draws about 0.15 mW in the 200 kHz mode and 0.09 mW in the
50 kHz mode.

Four copies of one transconductor cell (gm_cell) and two integrating nodes form
a two-integrator loop. gm1 integrates the input onto node v1, gm3 integrates v1
onto the output node v2, gm2 feeds v2 back to v1 and gm4 damps v1. Each cell is
a degenerated LVT NMOS pair with LVT PMOS loads and its own continuous-time
common-mode feedback. Q rests on the capacitor ratio and on four copies of one
cell, so it holds over process, and the cutoff follows Gm / C and is trimmed by
capacitance alone. The 50 kHz mode divides the Gm of every cell by four and
leaves the capacitors alone: inside each cell the degeneration grows to four
times its resistance, three of the four tail units switch off and the two
load units of each side go from parallel to series, so every signal-path
device keeps its current density and gate area in both modes. The block
diagram is shown below, where every arrow is a differential pair of nets.

::

                 +---------------- gm2 (v2 to v1, inverting) ---------------+
                 |                                                           |
 INP/INN --> gm1 --> node v1 ---------> gm3 --> node v2 ---------------------+--> OUTP/OUTN
                     fixcap1 + trimcap         fixcap2 + 2 trimcap + load
                     ^        |
                     +- gm4 --+  damping, v1 to v1, inverting

 IREF --> bias --> IB1..IB4 --> tail and CMFB units of each cell
 BW50 --> bias (two inverters, pull-down) --> MODE50, MODE200 --> mode switches of each cell
 VCM  --> every CMFB          TRIM0..TRIM4 --> every trimcap

Every transistor-level figure in this datasheet comes from ngspice with the
drawn gm_cell extracted with its capacitance and the schematics of the bias
block and the capacitor cells. Figures marked model come from the Python model
of section 6, whose parameters come from block runs of the same netlists.

2 Pins
======

The pins are listed in the following table.

========== ========= ========================================================
Pin        Direction Condition
========== ========= ========================================================
VDD, VSS   supply    1.62 V to 1.98 V
INP, INN   input     common mode 0.9 V, 300 mVpp differential full scale
OUTP, OUTN output    common mode 0.9 V, 1 pF per side to VSS
VCM        input     0.9 V from the converter's reference, gates only
IREF       input     10 uA into the pin
TRIM0..4   input     CMOS levels at VDD, static after trim, code 31 adds most
                     capacitance
BW50       input     low selects 200 kHz, high selects 50 kHz, open selects
                     200 kHz; the host writes the trim code of the selected mode
========== ========= ========================================================

The host keeps two trim codes, one found by the trim of each mode, and writes
the code of the new mode at the same instant as it changes BW50. A mode change
settles within the time given in section 4.

BW50 drives only a buffer of two inverters on the macro's own supply, and the
buffer drives every mode switch, so a driver on a lower supply selects the
mode fully. A mirror of the reference diode pulls the pin down, so an open pin
selects 200 kHz once IREF flows. The pin's levels are given in the following
table (DC sweeps of the bias block's schematic at tt, ss and ff, both supply
ends and both temperature ends, 2026-12-26).

========================================== ==================================
Quantity                                   Value
========================================== ==================================
Switching threshold                        0.46 to 0.51 VDD (0.75 to 0.99 V)
Input low, at most                         0.3 VDD
Input high, at least                       0.7 VDD, and 1.62 V with VDD at
                                           1.98 V (row mode_pin_low_drive_50k)
Pull-down current, pin at VDD              0.07 to 0.12 uA
Open pin                                   200 kHz mode (rows
                                           function_pin_open, cutoff_pin_open,
                                           power_pin_open)
========================================== ==================================

3 Operating conditions
======================

Every figure of section 4 holds over the conditions in the following table.

================================= ======================= =====================
Condition                         Range                   Benches
================================= ======================= =====================
Supply VDD                        1.62 V to 1.98 V        every bench
Temperature                       -20 C to 85 C           every bench
Process                           tt, ss with high R and  every bench
                                  C, ff with low R and C
Source impedance, each input      1 kOhm                  every bench
Load, each output                 1 pF to VSS             every bench
Reference current IREF            10 uA, 50 MOhm          every bench
VCM                               0.9 V through 1 kOhm    every bench
Trim code                         0 to 31, held at VDD    every bench
Mode                              BW50 low and high       every bench
================================= ======================= =====================

4 Electrical characteristics
============================

The cutoff is the frequency at which the gain falls 3.01 dB below the gain at
10 kHz (2.5 kHz in the 50 kHz mode) at the same code. The tester, the AC
benches and the model all use this definition.

The characteristics of both modes are listed side by side in the following
table. Every figure comes from the clean-clone CI run of 2026-12-26 recorded
in the CI note, section 1 (``signoff run signoff/mellowpass.toml``), except
the 50 kHz trim mismatch samples and the 50 kHz trim yield, which come from
the run of ``make mismatch50k`` of section 5 and are marked so in the table. A
limit that follows the filter's own frequency is given for each mode (200 kHz
mode first); every other limit holds in both. The typical columns are the tt
corner at its own points, the worst columns the figure nearest the limit over
every corner, supply end and temperature end that the row names, and the
mismatch column the worst of the fixed-seed mismatch samples at tt, 27 C and
both supply ends. The source is ext for the extracted gm_cell with the
schematic bias block and capacitor cells, and model for the model of section
6.

.. list-table::
   :header-rows: 1
   :widths: 24 11 9 9 9 9 21 8

   * - Parameter (conditions)
     - Limit
     - 200 kHz typical
     - 200 kHz worst
     - 50 kHz typical
     - 50 kHz worst
     - Mismatch
     - Source
   * - Cutoff after trim, error from the mode's target (27 C, 1.62 V and 1.98 V)
     - -3 to 3 %
     - -1.14 %
     - +1.40 %
     - +1.17 %
     - -1.20 %
     - 200 kHz worst of 20: -1.45 %; 50 kHz worst of 20: -1.40 %
       (``make mismatch50k``)
     - ext
   * - Untrimmed cutoff, code 0 (27 C)
     - >= 200 kHz, >= 50 kHz
     - 254.4 kHz
     - 205.3 kHz
     - 64.5 kHz
     - 52.0 kHz
     -
     - ext
   * - Untrimmed cutoff, code 31 (27 C)
     - <= 200 kHz, <= 50 kHz
     - 147.9 kHz
     - 189.4 kHz
     - 37.4 kHz
     - 47.9 kHz
     -
     - ext
   * - Largest cutoff step between adjacent codes
     - <= 2.5 %
     - 2.36 %
     - 2.37 %
     - 2.37 %
     - 2.39 %
     - 200 kHz worst of 20: 2.38 %
     - ext
   * - Passband gain, signed, 10 kHz and 2.5 kHz
     - 0.95 to 1.05
     - 0.971
     - 0.969
     - 0.971
     - 0.966
     -
     - ext
   * - Passband shape, gain at half the cutoff less Butterworth's, every code
     - -0.2 to 0.2 dB
     - +0.112 dB
     - +0.125 dB
     - +0.096 dB
     - +0.106 dB
     - 200 kHz worst of 20: +0.136 dB
     - ext
   * - Rejection, two tones at once: 10 kHz over 2 MHz, 2.5 kHz over 500 kHz
     - >= 30 dB
     - 39.3 dB
     - 39.1 dB
     - 39.3 dB
     - 39.1 dB
     -
     - ext
   * - Output noise, differential, 1 kHz to 1 MHz (stretch 80 uVrms)
     - <= 120 uVrms
     - 51.3 uVrms
     - 54.9 uVrms
     - 48.9 uVrms
     - 52.7 uVrms
     -
     - ext
   * - THD, 10 kHz, 300 mVpp differential (stretch -46 dBc)
     - <= -40 dBc
     - -61.8 dBc
     - -58.8 dBc
     - -51.1 dBc
     - -47.9 dBc
     -
     - ext
   * - CMFB phase margin, every node's loop
     - >= 55 deg
     - 62.3 deg
     - 59.0 deg
     - 80.9 deg
     - 79.2 deg
     - 200 kHz worst of 20: 62.3 deg
     - ext
   * - Output common mode, every integrating node, VCM 0.9 V
     - 0.85 to 0.95 V
     - 0.8973 V
     - 0.8972 V
     - 0.8977 V
     - 0.9028 V
     - 200 kHz worst of 20: 0.8928 V
     - ext
   * - Common-mode loop gain at 1 kHz and 250 Hz
     - >= 40 dB
     - 42.2 dB
     - 42.0 dB
     - 43.3 dB
     - 40.4 dB
     -
     - ext
   * - Common-mode loop crossover
     - >= 100 kHz, >= 25 kHz
     - 230.1 kHz
     - 201.4 kHz
     - 56.1 kHz
     - 49.5 kHz
     -
     - ext
   * - Settling of every common mode after a 10 us supply ramp
     - <= 200 us
     - 15.6 us
     - 16.7 us
     - 39.2 us
     - 43.1 us
     -
     - ext
   * - Supply power, idle (tt)
     - <= 0.5 mW
     - 0.1449 mW
     - 0.1449 mW
     - 0.0926 mW
     - 0.0926 mW
     -
     - ext
   * - Model cutoff against transistors at the model's trimmed code
     - -3 to 3 %
     - +0.103 %
     - +0.103 %
     - +0.088 %
     - +0.090 %
     -
     - model, ext
   * - Trim yield, 200 draws of process and mismatch each (section 5)
     - >= 99 %
     -
     -
     -
     -
     - 200 kHz: 200 of 200; 50 kHz: 200 of 200 (``make mismatch50k``)
     - model

The output offset, inputs shorted at code 16 before trim, is a sigma of 50
fixed-seed mismatch samples at each point, with a limit of 4 mV. It is given
in the following table.

============ ======================= ============== =============
Corner       Points                  200 kHz mode   50 kHz mode
============ ======================= ============== =============
tt           -20 C, 1.62 V           2.95 mV        3.05 mV
tt           -20 C, 1.98 V           3.00 mV        3.19 mV
tt           85 C, 1.62 V            2.72 mV        2.79 mV
tt           85 C, 1.98 V            2.76 mV        2.89 mV
ss           -20 C, 1.62 V           3.42 mV        3.55 mV
ff           85 C, 1.98 V            2.40 mV        2.70 mV
============ ======================= ============== =============

A mode change, with a 100 mV differential input and the host's code for the
new mode written at the same instant as BW50 changes, leaves the differential
output within 1 mV of its final value and the output common mode within 5 mV
of 0.9 V within 0.28 us at tt and 0.59 us at worst (ff, 85 C, 1.98 V, after
BW50 falls), against 200 us, at every corner at both supply and temperature
ends (ext). At most points the output never leaves those bands, because both
modes have the same passband gain and the same common mode within a few mV.

5 Trim procedure and yield
==========================

Each mode is trimmed on its own, at 27 C and 1.8 V, and the host keeps both
codes. In the 200 kHz mode the gain of a 10 kHz tone is measured once, at code
16, and at each step of the search a 200 kHz tone is applied alone and its gain
over the 10 kHz gain is compared with -3.01 dB. Each tone is 100 mVpp
differential, and its gain is fitted over whole periods after 20 us of
settling (one period at 10 kHz, four at 200 kHz). In the 50 kHz mode, with
BW50 high, every frequency of the search is divided by four (tones of 2.5 kHz
and 50 kHz), and every time is stretched by four. A binary search sets the five bits from TRIM4 down and keeps
a bit while the gain is still above -3.01 dB. Of the two codes that bracket
the threshold, whose gains the search has already measured, the one whose gain
is nearer -3.01 dB is kept, so the search error is at most half a step. The
routine is mellowpass/tester.py, and the trim bench runs it on the transistor
filter at every corner in both modes, and on 20 mismatch samples in the
200 kHz mode. The 20 mismatch samples of the 50 kHz mode run outside CI, by
``make mismatch50k``.

The trim yield is taken on the model, which runs the same search
(measure.bracket_search) on the model's gain. Each of 200 fixed-seed samples at
the typical corner draws the kit's mismatch of every device of the four cells,
the bias block and the ten capacitor cells in its block runs. The sample's
seed also draws a process point for three families, the transistors, the
resistors and the MIM capacitors, each anywhere between the kit's slow and fast
corner files (uniform), and samples 1 to 8 sit at the eight combinations of the
ends. The block runs at 1.8 V, 1.62 V and 1.98 V and 27 C give the model of
the sample, the search trims it at 1.8 V, and the sample passes when the
cutoff at both supply ends (and at 1.8 V) is within 3% of the mode's target.
The draws at the ends reproduce the kit's ss and ff corners (design notes,
3.3). The 200 kHz yield runs in CI, and the 200 draws of the 50 kHz yield
run in ``make mismatch50k``.

The yields are given in the following table, the 200 kHz mode from the CI run
recorded in the CI note, section 1, and the 50 kHz mode from one run of ``make
mismatch50k`` on 2026-12-26 at commit 6f4e694, with the same netlists and
benches as that CI run, which ended SIGNOFF PASS in 273 s on 8 cores.
The error of a sample is its cutoff's error at the supply end (or 1.8 V)
farthest from the target.

============================== ============================= =============================
Figure                         200 kHz mode                  50 kHz mode
============================== ============================= =============================
Samples trimmed within 3 %     200 of 200                    200 of 200
Most negative error            -1.72 % (sample 42, 1.62 V,   -1.64 % (sample 28, 1.62 V,
                               code 9)                       code 5)
Most positive error            +1.47 % (sample 89, 1.98 V,   +1.37 % (sample 174, 1.98 V,
                               code 5)                       code 3)
Sigma of the samples' errors   1.12 %                        0.92 %
Misses                         none                          none
============================== ============================= =============================

The 20 trim mismatch samples of the 50 kHz mode (10 at tt and 27 C at each
supply end, the transistor filter trimmed by the tester) from the same run of
``make mismatch50k`` all trimmed within 3%, the worst at -1.40% (1.62 V,
sample 10), against -1.45% in the 200 kHz mode (CI run). Sample 10's gains at
codes 12 and 13 sit 83 and 80 mdB either side of -3.01 dB, and it now keeps
code 13. The run of 2026-12-25, with the tester's two-tone records that read
the gain ratio low (design notes, 1.15), gave +1.38% at 1.98 V for it, one
code step above the -0.44% that code 13 gives there, so it kept code 12; that
run's logs were not kept.

6 Model
=======

6.1 Equations
-------------

The model (mellowpass/model.py) solves the biquad in differential mode. Node
voltages x1 (v1) and x2 (v2, the output) are differential, and each side
carries x / 2. Kirchhoff's current law at the positive side of each node reads

::

   A(s) x = b(s) x_in + 2 J

where J holds currents injected into that side. Each cell is a two-port per
side, with i(INP) = Y11 v(INP) + Y12 v(OUTP) and
i(OUTP) = Y21 v(INP) + Y22 v(OUTP),

::

   Y11 = s cin    Y12 = s cf    Y21 = -2 gm + s cx    Y22 = go + s cout

and gm is the current out of OUTP per volt of differential input. A cell whose
input or output is crossed enters A and b with the product of its signs. Each
node adds s C at the code, with C from the capacitor cells, the wire load and,
on v2, the 1 pF load. The cutoff comes from the full H(s) = x2 / x_in, never
from sqrt(2) gm / C1. The output noise density is the sum over the cells of
abs(2 (A^-1)[v2, k] gm)^2 S_k(f), with S_k = white (1 + corner / f) the cell's
input noise fitted from its .noise run. The third harmonic of a tone comes from
each cell's fitted cubic g3: the cell's fundamental input phasor u gives
g3 u^3 / 4 at three times the frequency, injected at its output node and
solved with A at that frequency.

6.2 Parameters
--------------

The parameters come from two ngspice decks at the run's corner, supply,
temperature and mode (mellowpass/blocks.py). The first holds the four gm_cell
instances fed by the bias block, with BW50 set for the mode, inputs driven
about 0.9 V and outputs held at 0.9 V. Two AC runs at the mode's cutoff give
the four Y parameters, a DC sweep over the full-scale +-0.15 V gives gm, the
cubic and the offset, and one .noise run a cell gives the input noise. The
second deck holds the ten capacitor cells of the biquad, each driven from its
own source, and an AC run at every code gives the node capacitance per side.
The parameters at tt, 1.8 V and 27 C, as the model bench printed them in the
CI run (rows model_trim_step and model_trim_step_50k at tt), are given in the
following table. Without mismatch the four cells are equal. C1 and C2 hold
the capacitor cells and the wire load, and C2 the 1 pF load as well; they do
not change with the mode.

========================================= =================== ===================
Parameter                                 200 kHz mode        50 kHz mode
========================================= =================== ===================
gm, each cell                             13.97 uS            3.53 uS
go, per side                              0.573 uS            0.141 uS
cin, per side                             455.7 fF            442.0 fF
cout, per side                            426.9 fF            377.2 fF
cf, OUTP to INP                           130.7 fF            130.0 fF
cx, INP to OUTP                           40.5 fF             0.5 fF
g3, cubic of the output current           -8.41 uA/V^3        -2.14 uA/V^3
Input noise, white                        46.89 nV/rtHz       89.95 nV/rtHz
Input noise, flicker corner               1.25 kHz            0.32 kHz
C1 per side, code 0 and code 31           12.07 pF, 20.73 pF  same
C2 per side, code 0 and code 31           22.25 pF, 39.57 pF  same
========================================= =================== ===================

6.3 Agreement with the transistors
----------------------------------

The model bench trims the model at 1.8 V and 27 C with the tester's search in
the run's mode and compares the model's cutoff at that code with an AC run of
the transistor filter at the same code, at the run's corner, supply and
temperature. The results of the CI run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - 200 kHz code
     - Model (kHz)
     - Transistors (kHz)
     - Agreement
     - 50 kHz code
     - Model (kHz)
     - Transistors (kHz)
     - Agreement
   * - tt
     - 1.62 V, -20 C
     - 12
     - 207.94
     - 207.82
     - +0.059 %
     - 12
     - 52.717
     - 52.687
     - +0.056 %
   * - tt
     - 1.98 V, -20 C
     - 12
     - 210.16
     - 210.08
     - +0.037 %
     - 12
     - 53.147
     - 53.128
     - +0.037 %
   * - tt
     - 1.62 V, 85 C
     - 12
     - 184.99
     - 184.80
     - +0.103 %
     - 12
     - 46.826
     - 46.785
     - +0.088 %
   * - tt
     - 1.98 V, 85 C
     - 12
     - 187.78
     - 187.64
     - +0.074 %
     - 12
     - 47.358
     - 47.349
     - +0.019 %
   * - ss
     - 1.62 V, -20 C
     - 1
     - 210.27
     - 210.17
     - +0.048 %
     - 2
     - 52.043
     - 52.024
     - +0.036 %
   * - ss
     - 1.98 V, -20 C
     - 1
     - 212.39
     - 212.27
     - +0.055 %
     - 2
     - 52.434
     - 52.439
     - -0.008 %
   * - ss
     - 1.62 V, 85 C
     - 1
     - 188.19
     - 188.01
     - +0.095 %
     - 2
     - 46.577
     - 46.535
     - +0.090 %
   * - ss
     - 1.98 V, 85 C
     - 1
     - 190.85
     - 190.79
     - +0.028 %
     - 2
     - 47.059
     - 47.041
     - +0.038 %
   * - ff
     - 1.62 V, -20 C
     - 27
     - 208.67
     - 208.57
     - +0.049 %
     - 28
     - 52.191
     - 52.171
     - +0.039 %
   * - ff
     - 1.98 V, -20 C
     - 27
     - 211.08
     - 210.97
     - +0.054 %
     - 28
     - 52.664
     - 52.652
     - +0.024 %
   * - ff
     - 1.62 V, 85 C
     - 27
     - 184.20
     - 184.02
     - +0.100 %
     - 28
     - 45.705
     - 45.695
     - +0.021 %
   * - ff
     - 1.98 V, 85 C
     - 27
     - 187.21
     - 187.05
     - +0.082 %
     - 28
     - 46.309
     - 46.298
     - +0.023 %

Every point agrees within 0.10% in the 200 kHz mode and 0.09% in the 50 kHz mode, against the rows' 3%. The model's largest step between adjacent codes (project rows model_trim_step and model_trim_step_50k, at each corner's own supply and temperature) is 2.33%, 2.35% and 2.30% at tt, ss and ff in the 200 kHz mode and 2.33%, 2.35% and 2.30% in the 50 kHz mode.

The model's noise and THD, for reference beside the transistor benches, are
given in the following table. The transistor benches take the code nearest
the target at 27 C and the model its own trimmed code, and the model's THD
comes from the cubic alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Noise 200 kHz, model / bench (uVrms)
     - Noise 50 kHz, model / bench (uVrms)
     - THD 200 kHz, model / bench (dBc)
     - THD 50 kHz, model / bench (dBc)
   * - tt
     - 1.62 V, -20 C
     - 43.11 / 43.59
     - 41.60 / 41.72
     - -62.36 / -62.18
     - -51.30 / -51.15
   * - tt
     - 1.98 V, -20 C
     - 43.64 / 43.68
     - 42.08 / 41.71
     - -63.26 / -63.03
     - -52.15 / -51.92
   * - tt
     - 1.62 V, 85 C
     - 50.48 / 51.06
     - 48.73 / 48.83
     - -62.38 / -61.82
     - -51.80 / -51.63
   * - tt
     - 1.98 V, 85 C
     - 51.24 / 51.30
     - 49.33 / 48.89
     - -63.11 / -62.75
     - -52.36 / -52.11
   * - ss
     - 1.62 V, -20 C
     - 46.74 / 46.83
     - 44.53 / 44.67
     - -65.05 / -64.80
     - -53.80 / -53.67
   * - ss
     - 1.98 V, -20 C
     - 47.36 / 46.86
     - 45.10 / 45.12
     - -65.96 / -65.64
     - -54.66 / -54.58
   * - ss
     - 1.62 V, 85 C
     - 54.63 / 54.74
     - 52.04 / 52.18
     - -64.98 / -64.26
     - -54.18 / -54.00
   * - ss
     - 1.98 V, 85 C
     - 55.48 / 54.91
     - 52.70 / 52.75
     - -65.72 / -65.22
     - -54.76 / -54.60
   * - ff
     - 1.62 V, -20 C
     - 39.45 / 39.82
     - 37.91 / 38.29
     - -59.18 / -58.85
     - -48.04 / -47.92
   * - ff
     - 1.98 V, -20 C
     - 39.90 / 39.96
     - 38.30 / 38.33
     - -60.06 / -59.71
     - -48.87 / -48.70
   * - ff
     - 1.62 V, 85 C
     - 46.34 / 46.79
     - 44.68 / 45.04
     - -59.34 / -58.79
     - -48.77 / -48.68
   * - ff
     - 1.98 V, 85 C
     - 47.01 / 47.09
     - 45.26 / 45.22
     - -60.06 / -59.67
     - -49.32 / -49.17

7 Cutoff over temperature at a trimmed code
===========================================

A trimmed part keeps its code, and the cutoff then moves with temperature,
mostly through the share of 1 / Gm that the input pair holds. The following
table gives the cutoff at tt and 1.8 V at the code trimmed at 27 C in each
mode, from the model bench runs of ``make plots`` (transistors from an AC run
of the filter with the extracted gm_cell, model from block runs of the same
cells).

=========== ============================= =============================
Temperature 200 kHz mode, code 12         50 kHz mode, code 12
            transistors / model (kHz)     transistors / model (kHz)
=========== ============================= =============================
-20 C       209.25 / 209.31               52.95 / 52.97
0 C         204.99 / 205.15               51.89 / 51.90
27 C        199.35 / 199.42               50.41 / 50.43
50 C        194.30 / 194.47               49.14 / 49.16
85 C        186.70 / 186.87               47.16 / 47.18
=========== ============================= =============================

In the 200 kHz mode the cutoff falls by about 0.215 kHz (0.11%) per degree,
11.3% of the nominal cutoff over the range, and the model tracks it within
0.09%. In the 50 kHz mode it falls by about 55 Hz (0.11%) per degree, 11.6% of
the nominal cutoff over the range, and the model tracks it within 0.04%.

8 Typical curves
================

The curves below were made by one run of ``make plots`` on 2026-12-25, with
the benches as they were before the changes of the CI note, section 2 (the
mode change then ran 400 us after each edge), from ``signoff sim`` runs of the
extracted gm_cell, at tt, 1.8 V and 27 C unless the title says otherwise, and
each shows both modes. The cutoff against code is shown at each process corner
with its own passives and supply end (tt at 1.8 V, ss at 1.62 V, ff at 1.98
V), all at 27 C, and its values are listed in cutoff_code.csv. The distortion
curve sweeps the differential amplitude of the 10 kHz tone at the code trimmed
at 27 C. The mode change shows the differential output and the output common
mode with a 100 mV differential input while BW50 rises and falls, with the
host's code of the new mode written at each edge.

.. image:: response.png

.. image:: cutoff_code.png

.. image:: cutoff_temperature.png

.. image:: noise.png

.. image:: thd_amplitude.png

.. image:: cmfb_loop.png

.. image:: mode_change.png

9 Application notes
===================

A switched-capacitor sampler must not load OUTP and OUTN directly. Its charge
kicks act as a resistor of about 1 / (fs * Cs) on the integrating node, which
lowers Q and the passband gain. Drive the sampler from the converter's input
buffer.

The VCM pin feeds only gates, so a high-impedance reference can drive it. IREF
sets every bias current, and the cutoff follows Gm, which moves with the tail
current by about a quarter of its share. A reference that drifts between trim
and use moves the trimmed cutoff with it.

Each mode has its own trim code, found by its own trim, and the host writes
the code of the selected mode together with BW50. A code of one mode used in
the other is off by the two modes' own spread. BW50 is static in use; a mode
change settles within the figure of section 4, and the output is not valid
before.

Offset is not trimmed. The output offset sigma is about 3.0 mV at the typical
corner and 3.5 mV at the slow corner in either mode (section 4), which a
converter with offset calibration removes.

The trim holds at 27 C only. At the temperature ends the trimmed cutoff moves
by about +5% at -20 C and -6% at 85 C in both modes (section 7), which the converter's decimation filter must
allow for. The specification holds the trimmed cutoff at 27 C.

10 Layout
=========

The transconductor cell gm_cell is drawn by layout/gm_cell.py (48.36 um by
170.23 um, 8232.3 um^2). The input pair is a common-centroid checkerboard of
two-finger units. Each degeneration half has 16 segments of one unit, the four
of the 200 kHz mode and the 12 added for the 50 kHz mode, placed ABBA with the
other half so that all four groups share one centroid. The mode switches XW
and the tail's enable switches share a row beside the tail units, and the tail
units, the CMFB tails and sensing pairs and the bias diode sit in matched rows
with dummies at their ends. The load block holds the four load units and the
two CMFB diodes, the lower two load units in n-wells of their own, with the
output, supply and series switches in two rows beside them, and guard rings
run around each block. DRC (KLayout deck and Magic) finds no error, LVS
matches (63 devices, 12 ports), and the extracted wiring adds 1013 fF in the
gm_cell run of the CI run recorded in the CI note, section 1. The bias block
and the capacitor cells are not drawn yet.

.. image:: gm_cell_layout.png

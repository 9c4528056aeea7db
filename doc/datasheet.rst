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
-20 C to 85 C and draws about 0.18 mW in the 200 kHz mode and 0.13 mW in the
50 kHz mode (section 4).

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
device keeps its current density and gate area in both modes. The loads are
LVT units of w = 4.53 um and l = 9 um. Their mode switches are the output
switches XS (LVT, w = 5 um, l = 1 um), the supply switches XU (w = 8 um,
l = 0.35 um) and the series switches XK (w = 4 um, l = 0.35 um). They are wide
enough that an on switch drops little of a load's drive and long enough that
an off switch leaks little, which keeps the output common mode of both modes
from following the supply (design notes, 1.17).

The common-mode feedback of each cell compares both outputs with VCM in two
LVT sensing pairs (w = 4 um, l = 2 um), each on two tail units. Each of its
two diodes is made of two load units at twice a load's current, which keeps
the pole on the load gates (VCMFB) high enough for the loop's phase margin
with the long loads (design notes, 1.18). The feedback is the same in both
modes.

The bias block mirrors IREF into the bias diode of each cell. It also buffers
the BW50 pin with two inverters on the macro's supply: the first makes
MODE200 and the second MODE50, and these two lines drive the mode switches of
every cell. The switches therefore see the macro's own rails whatever level
drives the pin. A narrow mirror of the reference diode sinks about 0.1 uA from
the pin, so an open pin selects 200 kHz. The block diagram is shown below,
where every arrow is a differential pair of nets.

::

                 +---------------- gm2 (v2 to v1, inverting) ---------------+
                 |                                                           |
 INP/INN --> gm1 --> node v1 ---------> gm3 --> node v2 ---------------------+--> OUTP/OUTN
                     cap_v1                    cap_v2 + load
                     ^        |
                     +- gm4 --+  damping, v1 to v1, inverting

 IREF --> bias --> IB1..IB4 --> tail and CMFB units of each cell
 BW50 --> bias: pull-down, inverter --> MODE200, inverter --> MODE50 --> mode switches of each cell
 VCM  --> every CMFB          TRIM0..TRIM4 --> both capacitor arrays

Every transistor-level figure in this datasheet comes from ngspice with the
drawn gm_cell, capacitor arrays and bias block, each extracted with its
capacitance and with its shorted dummies left out (section 10), unless the
figure names an earlier run on the schematics of the arrays and the bias
block. The wiring between the blocks is still an estimate of 50 fF on each
side of each integrating node, since the macro is not yet drawn whole. Figures marked model come from the Python model of section 6, whose
parameters come from block runs of the same netlists.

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
table. Every figure comes from the clean-clone CI run of commit 039bfbd on
2026-12-26 recorded in the CI note, section 1 (``signoff run
signoff/mellowpass.toml``, and ``signoff run signoff/gm_cell.toml`` for the
one-cell CMFB row), except the 50 kHz trim mismatch samples and the 50 kHz
trim yield, which come from the run of ``make mismatch50k`` of section 5, the
yields with the process drawn uniformly, which come from the run of ``make
yield-box`` of section 5, and the mode change on mismatch samples, which comes
from the run of ``make mode-mismatch`` described below. These are marked so in
the table. A limit that follows the filter's own frequency is given for each
mode (200 kHz mode first), and every other limit holds in both. The typical
columns are the tt corner at its own points, the worst columns the figure
nearest the limit over every corner, supply end and temperature end that the
row names, and the mismatch column the worst of the fixed-seed mismatch
samples at tt, 27 C and both supply ends. The source is ext for the drawn
gm_cell, bias block and capacitor arrays, each extracted with its capacitance,
and model for the model of section 6.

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
     - -1.29 %
     - -1.69 %
     - +0.99 %
     - +0.99 %
     - 200 kHz worst of 20: -1.37 %; 50 kHz worst of 20: +1.15 %
       (``make mismatch50k``)
     - ext
   * - Untrimmed cutoff, code 0 (27 C)
     - >= 200 kHz, >= 50 kHz
     - 253.8 kHz
     - 206.2 kHz
     - 64.4 kHz
     - 52.3 kHz
     -
     - ext
   * - Untrimmed cutoff, code 31 (27 C)
     - <= 200 kHz, <= 50 kHz
     - 149.4 kHz
     - 190.8 kHz
     - 37.8 kHz
     - 48.3 kHz
     -
     - ext
   * - Largest cutoff step between adjacent codes
     - <= 2.5 %
     - 2.38 %
     - 2.42 %
     - 2.38 %
     - 2.43 %
     - 200 kHz worst of 20: 2.39 %
     - ext
   * - Passband gain, signed, 10 kHz and 2.5 kHz
     - 0.95 to 1.05
     - 0.972
     - 0.970
     - 0.972
     - 0.970
     -
     - ext
   * - Passband shape, gain at half the cutoff less Butterworth's, every code
     - -0.2 to 0.2 dB
     - +0.124 dB
     - +0.141 dB
     - +0.106 dB
     - +0.115 dB
     - 200 kHz worst of 20: +0.151 dB
     - ext
   * - Rejection, two tones at once: 10 kHz over 2 MHz, 2.5 kHz over 500 kHz
     - >= 30 dB
     - 39.4 dB
     - 39.2 dB
     - 39.4 dB
     - 39.1 dB
     -
     - ext
   * - Output noise, differential, 1 kHz to 1 MHz (stretch 80 uVrms)
     - <= 120 uVrms
     - 51.5 uVrms
     - 55.3 uVrms
     - 49.3 uVrms
     - 53.3 uVrms
     -
     - ext
   * - THD, 10 kHz, 300 mVpp differential (stretch -46 dBc)
     - <= -40 dBc
     - -62.0 dBc
     - -58.9 dBc
     - -51.2 dBc
     - -47.9 dBc
     -
     - ext
   * - CMFB phase margin, every node's loop
     - >= 55 deg
     - 62.8 deg
     - 59.5 deg
     - 79.9 deg
     - 78.2 deg
     - 200 kHz worst of 20: 62.6 deg
     - ext
   * - CMFB phase margin, one cell with its loop closed (gm_cell configuration)
     - >= 55 deg
     - 61.2 deg
     - 57.6 deg
     - 79.1 deg
     - 77.1 deg
     -
     - ext
   * - Output common mode, every integrating node, VCM 0.9 V
     - 0.85 to 0.95 V
     - 0.8981 V
     - 0.8981 V
     - 0.9032 V
     - 0.9040 V
     - 200 kHz worst of 20: 0.8945 V
     - ext
   * - Common-mode loop gain at 1 kHz and 250 Hz
     - >= 40 dB
     - 43.7 dB
     - 43.4 dB
     - 45.7 dB
     - 45.4 dB
     -
     - ext
   * - Common-mode loop crossover
     - >= 100 kHz, >= 25 kHz
     - 237.4 kHz
     - 210.2 kHz
     - 61.0 kHz
     - 54.5 kHz
     -
     - ext
   * - Rejection of a 1 V ripple on VDD at 1 kHz in the output common mode,
       every other pin on its own source
     - >= 30 dB
     - 47.9 dB
     - 47.6 dB
     - 48.4 dB
     - 48.1 dB
     -
     - ext
   * - Settling of every common mode after a 10 us supply ramp
     - <= 200 us
     - 15.5 us
     - 16.5 us
     - 36.3 us
     - 39.6 us
     -
     - ext
   * - Settling after each BW50 edge, against the part's own final values
       (1 mV differential, 5 mV common mode)
     - <= 200 us
     - 0.31 us
     - 0.84 us
     -
     -
     - worst of 20: 4.89 us (``make mode-mismatch``)
     - ext
   * - Output common mode in the 50 kHz mode with BW50 driven at 1.62 V and
       VDD at 1.98 V (ff, 85 C)
     - 0.85 to 0.95 V
     -
     -
     -
     - 0.9025 V
     -
     - ext
   * - Supply power, idle (tt)
     - <= 0.5 mW
     - 0.1796 mW
     - 0.1796 mW
     - 0.1274 mW
     - 0.1274 mW
     -
     - ext
   * - Model cutoff against transistors at the model's trimmed code
     - -3 to 3 %
     - +0.089 %
     - +0.094 %
     - +0.016 %
     - -0.046 %
     -
     - model, ext
   * - Trim yield, 200 draws of process and mismatch each (section 5)
     - >= 99 %
     -
     -
     -
     -
     - kit statistics, 200 kHz: 200 of 200; 50 kHz: 200 of 200
       (``make mismatch50k``); uniform between the corners: 200 of 200
       in both modes
       (``make yield-box``)
     - model

The mode change row covers both edges, so its figures stand in the 200 kHz
columns. The mode pin row runs at the fast corner, 85 C and 1.98 V alone,
where an off mode switch leaks most.

With the BW50 pin left open, the part runs in the 200 kHz mode. The rows of
the open pin, at tt, 1.8 V and 27 C in the same CI run, are listed in the
following table (ext).

=============================================== ================ ==========
Parameter, BW50 open                            Limit            Value
=============================================== ================ ==========
Rejection, 10 kHz over 2 MHz                    >= 30 dB         40.4 dB
Cutoff at the code nearest 200 kHz              194 to 206 kHz   198.9 kHz
Supply power, idle                              <= 0.5 mW        0.1796 mW
=============================================== ================ ==========

The output offset, inputs shorted at code 16 before trim, is a sigma of 50
fixed-seed mismatch samples at each point in CI, with a limit of 4 mV. The
figures of the same CI run are given in the following table (ext).

============ ======================= ============== =============
Corner       Points                  200 kHz mode   50 kHz mode
============ ======================= ============== =============
tt           -20 C, 1.62 V           2.69 mV        2.57 mV
tt           -20 C, 1.98 V           2.73 mV        2.60 mV
tt           85 C, 1.62 V            2.52 mV        2.36 mV
tt           85 C, 1.98 V            2.54 mV        2.38 mV
ss           -20 C, 1.62 V           3.09 mV        2.96 mV
ff           85 C, 1.98 V            2.25 mV        2.10 mV
============ ======================= ============== =============

A 50-sample sigma has a standard error of about 10%, so the offset's margin
was also taken with 500 fixed-seed samples a point at tt (27 C, 1.8 V) and at
the ss and ff points above, by one run of ``make offset500`` on 2026-12-26 on
the clean clone of the CI run of commit 039bfbd, after it (``signoff run
offline/offset500.toml``, SIGNOFF PASS, 15.2 minutes on 8 cores). Its rows
hold each sigma to 3.4 mV, which leaves the CI rows' 4 mV about 18% above it.
The sigmas of that run are given in the following table (ext).

============ ======================= ============== =============
Corner       Points                  200 kHz mode   50 kHz mode
============ ======================= ============== =============
tt           27 C, 1.8 V             2.57 mV        2.63 mV
ss           -20 C, 1.62 V           3.03 mV        3.14 mV
ff           85 C, 1.98 V            2.23 mV        2.26 mV
============ ======================= ============== =============

With the bias block and the arrays drawn, the 500-sample sigmas rose by 2 to
3% against the run of commit 67458cd on the extracted gm_cell and the
schematics of the rest (2.52 / 2.56, 2.97 / 3.06 and 2.18 / 2.18 mV), about
the standard error of a 500-sample sigma (3%).

A mode change is made with a 100 mV differential input and the host's code
for the new mode written at the same instant as BW50 changes. The settling
time is taken after each edge of BW50 until the differential output stays
within 1 mV of its own final value and the output common mode within 5 mV of
its own final value, each final value being the mean over the last 20 us
before the next edge or the end of the record. The part's common mode in
each mode is held separately by the common-mode rows (0.85 to 0.95 V), so the
settling time does not count a part's static common-mode offset. In the CI
run the output settled within 0.31 us at tt (-20 C, 1.98 V, after BW50 rises)
and 0.84 us at worst (ss, 85 C, 1.98 V, after BW50 rises), against 200 us, at
every corner at both supply and temperature ends (ext). At the fast corner
the output never leaves its bands at either edge. The final common modes of
the same runs lie from 0.8978 to 0.8992 V in the 200 kHz mode and from 0.9017
to 0.9044 V in the 50 kHz mode.

The mode change was also run on the 10 fixed-seed mismatch samples at tt,
27 C and both supply ends, by one run of ``make mode-mismatch`` on 2026-12-26
on the clean clone of the CI run of commit 039bfbd, after it (``signoff run
offline/mode_mismatch.toml``, SIGNOFF PASS, ext). Every sample settled, the
slowest within 4.89 us after BW50 rises and 1.16 us after it falls (both
sample 9 at 1.98 V). One sample (7) never left its bands at either supply.
The final common modes of the 20 runs lie from 0.8940 to 0.9031 V in the
200 kHz mode and from 0.8985 to 0.9077 V in the 50 kHz mode. Six runs end the
50 kHz mode 5.1 to 7.7 mV above 0.9 V, so a definition against 0.9 V would
have timed them as never settled, although they settle to their own final
values within 1.33 us at most.

5 Trim procedure and yield
==========================

Each mode is trimmed on its own, at 27 C and 1.8 V, and the host keeps both
codes. In the 200 kHz mode the gain of a 10 kHz tone is measured once, at code
16, and at each step of the search a 200 kHz tone is applied alone and its gain
over the 10 kHz gain is compared with -3.01 dB. Each tone is 100 mVpp
differential, and its gain is fitted over whole periods after 20 us of
settling (one period at 10 kHz, four at 200 kHz). In the 50 kHz mode, with
BW50 high, every frequency of the search is divided by four (tones of 2.5 kHz
and 50 kHz), and every time is stretched by four. A binary search sets the
five bits from TRIM4 down and keeps a bit while the gain is still above
-3.01 dB. Of the two codes that bracket
the threshold, whose gains the search has already measured, the one whose gain
is nearer -3.01 dB is kept, so the search error is at most half a step. The
routine is mellowpass/tester.py, and the trim bench runs it on the transistor
filter at every corner in both modes, and on 20 mismatch samples in the
200 kHz mode. The 20 mismatch samples of the 50 kHz mode run outside CI, by
``make mismatch50k``.

The trim yield is taken on the model, which runs the same search
(measure.bracket_search) on the model's gain. Each of 200 fixed-seed samples at
the typical corner draws the kit's mismatch of every device of the four cells,
the bias block and both capacitor arrays in its block runs. Samples 1 to 8
sit at the eight combinations of the kit's slow and fast corner files for
three families (the transistors, the resistors and the MIM capacitors). Every
later sample draws the kit's own process statistics from its seed, the 49
vary lines of the kit's global model file, each a normal deviate scaled by
the file's process factor (design notes, 3.4). The block runs at 1.8 V,
1.62 V and 1.98 V and 27 C give the model of the sample, the search trims it
at 1.8 V, and the sample passes when the cutoff at both supply ends (and at
1.8 V) is within 3% of the mode's target. The 200 kHz yield runs in CI, and
the 200 draws of the 50 kHz yield run in ``make mismatch50k``. ``make
yield-box`` runs the 200 draws of each mode again with every later sample's
process drawn uniformly between the corner files, as the yield was drawn
before, for comparison.

In the CI run the trim bench kept codes 12 and 12 at tt, 2 and 2 at ss and
27 and 28 at ff (200 kHz and 50 kHz modes), with the errors given in section
4. The 20 mismatch samples of the 200 kHz mode all trimmed within 3%, the
worst at -1.37% (sample 10, 1.62 V, code 13, ext), and kept codes 10 to 13.

The yields (model) are given in the following table. The 200 kHz yield with
the kit's statistics comes from the CI run of commit 039bfbd recorded in the
CI note, section 1, and the 50 kHz one from one run of ``make mismatch50k`` on
2026-12-26 on the clean clone of that CI run, after it (``signoff run
offline/mismatch50k.toml`` and the yield report, SIGNOFF PASS, 5.8 minutes on
8 cores). The uniform draws come from one run of ``make yield-box`` on the
same clone after it (``signoff run offline/yield_box.toml`` and the yield
report, SIGNOFF PASS, 5.0 minutes on 8 cores). The error of a sample is its cutoff's error
at the supply end (or 1.8 V) farthest from the target, and the sigma is the
standard deviation of the 200 errors.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - 200 kHz, kit statistics
     - 50 kHz, kit statistics
     - 200 kHz, uniform
     - 50 kHz, uniform
   * - Samples trimmed within 3 %
     - 200 of 200
     - 200 of 200
     - 200 of 200
     - 200 of 200
   * - Most negative error
     - -1.63 % (sample 164, 1.62 V, code 9)
     - -1.45 % (sample 147, 1.62 V, code 13)
     - -1.71 % (sample 76, 1.62 V, code 5)
     - -1.59 % (sample 165, 1.62 V, code 8)
   * - Most positive error
     - +1.39 % (sample 112, 1.98 V, code 9)
     - +1.37 % (sample 154, 1.98 V, code 7)
     - +1.53 % (sample 28, 1.98 V, code 4)
     - +1.35 % (sample 35, 1.98 V, code 7)
   * - Sigma of the samples' errors
     - 1.08 %
     - 0.91 %
     - 1.08 %
     - 0.90 %
   * - Misses
     - none
     - none
     - none
     - none

The eight corner samples are the same in both draws. No draw missed in
either mode with either process draw.

The 20 trim mismatch samples of the 50 kHz mode (10 at tt and 27 C at each
supply end, the transistor filter trimmed by the tester) from the same run of
``make mismatch50k`` all trimmed within 3%, the worst at +1.15% (sample 2,
1.98 V, code 12), against -1.37% in the 200 kHz mode (CI run, ext). The
samples kept codes 11 to 13.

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
node adds s C at the code, with C from the capacitor arrays, the wire load and,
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
second deck holds the two capacitor arrays of the biquad, each side's top
plates driven from a source of their own and the two sides in antiphase, as
in the filter, and an AC run at every code gives the node capacitance per
side.
The parameters at tt, 1.8 V and 27 C, as the model bench printed them in the
CI run of commit 039bfbd (rows model_trim_step and model_trim_step_50k at tt),
are given in the following table. Without mismatch the four cells are equal.
C1 and C2 hold the capacitor arrays and the wire load, and C2 the 1 pF load as
well. They do not change with the mode.

========================================= =================== ===================
Parameter                                 200 kHz mode        50 kHz mode
========================================= =================== ===================
gm, each cell                             13.96 uS            3.53 uS
go, per side                              0.558 uS            0.139 uS
cin, per side                             454.3 fF            440.6 fF
cout, per side                            457.6 fF            388.4 fF
cf, OUTP to INP                           130.7 fF            130.0 fF
cx, INP to OUTP                           40.6 fF             0.7 fF
g3, cubic of the output current           -8.40 uA/V^3        -2.14 uA/V^3
Input noise, white                        47.33 nV/rtHz       91.23 nV/rtHz
Input noise, flicker corner               0.83 kHz            0.22 kHz
C1 per side, code 0 and code 31           12.14 pF, 20.58 pF  same
C2 per side, code 0 and code 31           22.30 pF, 39.17 pF  same
========================================= =================== ===================

6.3 Agreement with the transistors
----------------------------------

The model bench trims the model at 1.8 V and 27 C with the tester's search in
the run's mode and compares the model's cutoff at that code with an AC run of
the transistor filter at the same code, at the run's corner, supply and
temperature. The results of the CI run of commit 039bfbd are given in the
following table.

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
     - 207.62
     - 207.51
     - +0.050 %
     - 12
     - 52.618
     - 52.623
     - -0.010 %
   * - tt
     - 1.98 V, -20 C
     - 12
     - 209.81
     - 209.76
     - +0.023 %
     - 12
     - 53.027
     - 53.026
     - +0.003 %
   * - tt
     - 1.62 V, 85 C
     - 12
     - 184.81
     - 184.64
     - +0.089 %
     - 12
     - 46.844
     - 46.836
     - +0.016 %
   * - tt
     - 1.98 V, 85 C
     - 12
     - 187.30
     - 187.16
     - +0.075 %
     - 12
     - 47.305
     - 47.309
     - -0.007 %
   * - ss
     - 1.62 V, -20 C
     - 2
     - 206.34
     - 206.23
     - +0.053 %
     - 2
     - 52.197
     - 52.221
     - -0.046 %
   * - ss
     - 1.98 V, -20 C
     - 2
     - 208.43
     - 208.40
     - +0.013 %
     - 2
     - 52.570
     - 52.587
     - -0.031 %
   * - ss
     - 1.62 V, 85 C
     - 2
     - 184.58
     - 184.44
     - +0.076 %
     - 2
     - 46.771
     - 46.769
     - +0.006 %
   * - ss
     - 1.98 V, 85 C
     - 2
     - 186.93
     - 186.81
     - +0.067 %
     - 2
     - 47.193
     - 47.198
     - -0.011 %
   * - ff
     - 1.62 V, -20 C
     - 27
     - 209.40
     - 209.33
     - +0.033 %
     - 28
     - 52.434
     - 52.441
     - -0.013 %
   * - ff
     - 1.98 V, -20 C
     - 27
     - 211.73
     - 211.61
     - +0.056 %
     - 28
     - 52.886
     - 52.883
     - +0.007 %
   * - ff
     - 1.62 V, 85 C
     - 27
     - 185.04
     - 184.87
     - +0.094 %
     - 28
     - 46.290
     - 46.280
     - +0.020 %
   * - ff
     - 1.98 V, 85 C
     - 27
     - 187.74
     - 187.60
     - +0.073 %
     - 28
     - 46.796
     - 46.787
     - +0.019 %

Every point agrees within 0.094% in the 200 kHz mode and 0.046% in the 50 kHz
mode, against the rows' 3%. The model's largest step between adjacent codes
(project rows model_trim_step and model_trim_step_50k, at each corner's own
supply and temperature) is 2.34%, 2.38% and 2.30% at tt, ss and ff in the
200 kHz mode and 2.34%, 2.38% and 2.31% in the 50 kHz mode.

The model's noise and THD, for reference beside the transistor benches of the
same CI run, are given in the following table. The transistor benches take
the code nearest the target at 27 C and the model its own trimmed code, and
the model's THD comes from the cubic alone.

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
     - 43.37 / 43.81
     - 42.18 / 42.11
     - -62.37 / -62.25
     - -51.28 / -51.18
   * - tt
     - 1.98 V, -20 C
     - 43.83 / 43.86
     - 42.48 / 41.99
     - -63.26 / -63.06
     - -52.13 / -51.95
   * - tt
     - 1.62 V, 85 C
     - 50.78 / 51.33
     - 49.32 / 49.26
     - -62.41 / -61.96
     - -51.77 / -51.62
   * - tt
     - 1.98 V, 85 C
     - 51.41 / 51.47
     - 49.72 / 49.17
     - -63.10 / -62.78
     - -52.34 / -52.11
   * - ss
     - 1.62 V, -20 C
     - 46.72 / 47.32
     - 45.39 / 45.30
     - -64.93 / -64.90
     - -53.81 / -53.76
   * - ss
     - 1.98 V, -20 C
     - 47.25 / 47.26
     - 45.75 / 45.61
     - -65.84 / -65.62
     - -54.67 / -54.65
   * - ss
     - 1.62 V, 85 C
     - 54.56 / 55.29
     - 52.95 / 52.88
     - -64.87 / -64.48
     - -54.18 / -54.03
   * - ss
     - 1.98 V, 85 C
     - 55.25 / 55.30
     - 53.39 / 53.27
     - -65.57 / -65.31
     - -54.76 / -54.63
   * - ff
     - 1.62 V, -20 C
     - 39.73 / 40.08
     - 38.47 / 38.42
     - -59.23 / -58.92
     - -48.06 / -47.89
   * - ff
     - 1.98 V, -20 C
     - 40.11 / 40.17
     - 38.71 / 38.64
     - -60.10 / -59.77
     - -48.89 / -48.75
   * - ff
     - 1.62 V, 85 C
     - 46.68 / 47.11
     - 45.11 / 45.08
     - -59.41 / -58.93
     - -48.75 / -48.59
   * - ff
     - 1.98 V, 85 C
     - 47.24 / 47.32
     - 45.46 / 45.39
     - -60.09 / -59.72
     - -49.30 / -49.15

7 Cutoff over temperature at a trimmed code
===========================================

A trimmed part keeps its code, and the cutoff then moves with temperature,
mostly through the share of 1 / Gm that the input pair holds. The following
table gives the cutoff at tt and 1.8 V at the code trimmed at 27 C in each
mode, as printed by the model bench runs of one run of ``make plots`` on
2026-12-26 on the clean clone of the CI run of commit 039bfbd, after it
(transistors from an AC run of the filter with the drawn blocks extracted,
model from block runs of the same netlists).

=========== ============================= =============================
Temperature 200 kHz mode, code 12         50 kHz mode, code 12
            transistors / model (kHz)     transistors / model (kHz)
=========== ============================= =============================
-20 C       208.90 / 208.93               52.86 / 52.86
0 C         204.59 / 204.72               51.80 / 51.79
27 C        198.89 / 198.96               50.33 / 50.33
50 C        193.87 / 194.01               49.07 / 49.07
85 C        186.28 / 186.44               47.14 / 47.14
=========== ============================= =============================

In the 200 kHz mode the cutoff falls by about 0.215 kHz (0.11%) per degree,
11.4% of the nominal cutoff over the range, and the model tracks it within
0.09%. In the 50 kHz mode it falls by about 54 Hz (0.11%) per degree, 11.4% of
the nominal cutoff over the range, and the model tracks it within 0.02%.

8 Typical curves
================

The curves below were made by the same run of ``make plots`` on 2026-12-26 at
commit 039bfbd, from ``signoff sim`` runs of the drawn blocks extracted, at
tt, 1.8 V and 27 C unless the title says otherwise, and each shows both modes.
The cutoff against code is shown at each process corner with its own passives
and supply end (tt at 1.8 V, ss at 1.62 V, ff at 1.98 V), all at 27 C, and its
values are listed in cutoff_code.csv. The distortion curve sweeps the
differential amplitude of the 10 kHz tone at the code trimmed at 27 C. The
mode change shows the differential output and the output common mode with a
100 mV differential input while BW50 rises and falls, with the host's code of
the new mode written at each edge, and its bands lie about the part's own
final values in each mode.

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
the other is off by the two modes' own spread. BW50 is static in use. A mode
change settles within the figure of section 4, and the output is not valid
before.

BW50 drives only the bias block's buffer on the macro's own supply, so a host
on a lower supply can drive it. A high level of 1.62 V with VDD at 1.98 V
selects the 50 kHz mode fully (section 4). An open pin is pulled down inside
the macro and selects the 200 kHz mode once IREF flows, so a host that leaves
the pin open writes the 200 kHz mode's code.

Offset is not trimmed. The output offset sigma is about 2.6 mV at the typical
corner and 3.0 to 3.1 mV at the slow corner in either mode (500 samples a
point, section 4), which a converter with offset calibration removes.

The trim holds at 27 C only. At the temperature ends the trimmed cutoff moves
by about +5% at -20 C and -6% at 85 C in both modes (section 7), which the
converter's decimation filter must allow for. The specification holds the trimmed cutoff at 27 C.

10 Layout
=========

The transconductor cell gm_cell is drawn by layout/gm_cell.py, which reads
every device size from the cell's netlists. The input pair is a
common-centroid checkerboard of two-finger units in four rows, with a dummy
unit at each end of a row. Each degeneration half has 16 segments of one
unit, the four of the 200 kHz mode and the 12 added for the 50 kHz mode,
placed ABBA with the other half so that all four groups share one centroid.
The shorting switches XW sit in a row under the enable switches of the tail
units. The tail units, mirrored about the bias diode with the CMFB tails
nested between them, and the two sensing pairs form matched rows with dummies
at their ends.

The load block is four rows, each of one load unit and one unit of a CMFB
diode with a dummy at each end. The upper two rows mirror the lower two with
the sides and the diodes swapped, so the two units of each net (XL1 and XL2,
XL3 and XL4, and the two units of each diode) lie on a diagonal through the
centre of the array. XL2 and XL4 sit in n-wells of their own on their
sources. The output, supply and series switches take two rows above the
loads. The switch rows carry no dummies, because the switches are not matched
devices and every extracted dummy adds a device to every bench of the filter.
Guard rings run around each block.

The capacitors of each integrating node, both sides with their fixed and trim
units, are one array drawn by layout/cap_array.py from the node's netlist
(cap_v1 for node v1, cap_v2 for node v2). Every capacitor is the same
11.75 um unit MIM on a pitch of 13.5 um across and 13.75 um up, and a ring of
dummy units, with both plates on VSS, surrounds the array. The columns
alternate between the two sides as P N N P, so each side's columns are
symmetric about the array's centre. Within a side, the slots form pairs that
are point-symmetric about the centre, and the pairs are dealt from the centre
outward to the fixed part and to each trim bit in proportion to their counts,
so every group has its centroid at the centre and spans the array's radii
alike. Bit 0 of cap_v1 has one unit a side and sits next to the centre.

Every trim unit has its own bottom-plate track in met2 under its column, cut
at the unit, and its own 1 um NMOS switch at the foot of the column. The
switches form one row under the array inside a p-tap guard ring, with the gate
lines TRIM0 to TRIM4 running along the row. The fixed and dummy units' bottom
plates join a met1 VSS track in each column, which runs down to the VSS strap
along the top of the switch ring. Since the two units of a pair sit at
mirrored rows, every bit carries the same track length a unit, so the carries
at codes 8 and 16 step like every other code (design notes, 1.21). The top
plates are joined by a met4 strip over each column, and every strip crosses
the two met3 buses TOPP and TOPN at the array's top edge and drops onto its
own side's bus, so both sides see the same wiring.

The bias block is drawn by layout/bias.py from its netlist. The NMOS block
holds the four reference diode units and the turn-around unit XN5 in one row,
XN5 in the middle with two diode units on each side and a dummy at each end,
and above it the pull-down XPD and the two inverters' NMOS. The PMOS block
holds the diode XP0 in the middle of its four mirror outputs, two on each side,
with a dummy at each end, and the inverters' PMOS above them. Each block has
its guard ring (p-tap on VSS, n-tap on VDD).

Each block is signed off on its own configuration, with DRC in the kit's
KLayout deck and in Magic's full rules, LVS, extraction of the wiring
capacitance and one row on a bench of the extracted block alone. The figures
of the CI run of commit 039bfbd (CI note, section 1) are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 20 20

   * - Check
     - gm_cell
     - bias
     - cap_v1
     - cap_v2
   * - Size
     - 45.35 um x 199.52 um
     - 49.06 um x 31.80 um
     - 187.53 um x 204.88 um
     - 241.53 um x 273.62 um
   * - Area
     - 9048.0 um^2
     - 1560.4 um^2
     - 38 420 um^2
     - 66 089 um^2
   * - DRC, KLayout deck and Magic
     - no error
     - no error
     - no error
     - no error
   * - LVS
     - match, 67 devices and 12 ports
     - match, 15 devices and 10 ports
     - match, 204 devices and 8 ports
     - match, 388 devices and 8 ports
   * - Extracted wiring capacitance
     - 1193 fF
     - 216 fF
     - 1988 fF
     - 4175 fF
   * - Shorted dummies
     - 30 (28 MOS, 2 resistors)
     - 4 MOS
     - 54 MIM units
     - 78 MIM units
   * - Row of the block alone, worst over the corners
     - CMFB phase margin, one cell, 57.6 deg (at least 55)
     - current error, 4.03 % (at most 5 %, ss, -20 C, 1.62 V)
     - linearity, 0.073 LSB (at most 0.1, ff, -20 C, 1.62 V)
     - linearity, 0.088 LSB (at most 0.1, ff, -20 C, 1.62 V)
   * - Planted layout fault
     - one degeneration half open, caught by LVS
     -
     - a trim unit in every column dropped onto the VSS track, caught by LVS
     -

The bias block's row holds every output current within 5% of its nominal
2.5 uA (IREF of 10 uA) at both supply and both temperature ends, with each output
loaded by a gm_cell's bias diode. Each array's row holds the largest
capacitance step between adjacent codes of each side, with the rest of the
node as a bench capacitor, against the mean step (its DNL). The filter's
benches take each block's extraction less its shorted dummies
(layout/simulated.py, run by ``make simulated``). A dummy with every terminal
on one net carries no current, so this changes no node, and LVS also leaves
such dummies out.

The pictures below were made by ``make layout-figure`` from the drawings of
commit 4408d64. The commits after it leave the drawings unchanged.

.. image:: gm_cell_layout.png

.. image:: cap_v1_layout.png

.. image:: cap_v2_layout.png

.. image:: bias_layout.png

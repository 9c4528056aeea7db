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
 BW50 --> bias (inverter) --> BW50, BW200 --> mode switches of each cell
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
BW50       input     CMOS level at VDD, low selects 200 kHz, high selects
                     50 kHz; the host writes the trim code of the selected mode
========== ========= ========================================================

The host keeps two trim codes, one found by the trim of each mode, and writes
the code of the new mode at the same instant as it changes BW50. A mode change
settles within the time given in section 4.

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
10 kHz at the same code. The tester, the AC benches and the model all use this
definition.

The characteristics are listed in the following table. Every figure comes from
the CI run recorded in doc/ci.rst (``signoff run signoff/mellowpass.toml``,
clean clone). The typical column is the tt corner at its own points, the worst
column the figure nearest the limit over every corner, supply end and
temperature end that the row names, and the mismatch column the sigma or the
worst of the fixed-seed mismatch samples. The source is ext for the extracted
gm_cell with the schematic bias block and capacitor cells, and model for the
model of section 6.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 20 8

   * - Parameter (conditions)
     - Limit
     - Typical
     - Worst
     - Mismatch
     - Source
   * - Cutoff after trim, error from 200 kHz (27 C, 1.62 V and 1.98 V)
     - -3 to 3 %
     - 0.56 %
     - -1.44 %
     - worst of 20: -1.28 %
     - ext
   * - Untrimmed cutoff, code 0 (27 C)
     - >= 200 kHz
     - 256.2 kHz
     - 206.7 kHz
     -
     - ext
   * - Untrimmed cutoff, code 31 (27 C)
     - <= 200 kHz
     - 148.5 kHz
     - 190.3 kHz
     -
     - ext
   * - Largest cutoff step between adjacent codes
     - <= 2.5 %
     - 2.39 %
     - 2.40 %
     - worst of 20: 2.39 %
     - ext
   * - Passband gain, signed, 10 kHz
     - 0.95 to 1.05
     - 0.971
     - 0.970
     -
     - ext
   * - Passband shape, gain at half the cutoff less Butterworth's, every code
     - -0.2 to 0.2 dB
     - 0.097 dB
     - 0.108 dB
     - worst of 20: 0.110 dB
     - ext
   * - Rejection, 10 kHz gain over 2 MHz gain, two tones at once
     - >= 30 dB
     - 40.2 dB
     - 39.1 dB
     -
     - ext
   * - Output noise, differential, 1 kHz to 1 MHz (stretch 80 uVrms)
     - <= 120 uVrms
     - 51.5 uVrms
     - 55.1 uVrms
     -
     - ext
   * - THD, 10 kHz, 300 mVpp differential (stretch -46 dBc)
     - <= -40 dBc
     - -61.7 dBc
     - -58.7 dBc
     -
     - ext
   * - CMFB phase margin, every node's loop
     - >= 55 deg
     - 62.0 deg
     - 58.6 deg
     - worst of 20: 61.8 deg
     - ext
   * - Output common mode, every integrating node, VCM 0.9 V
     - 0.85 to 0.95 V
     - 0.899 V
     - 0.899 V
     - worst of 20: 0.909 V
     - ext
   * - Common-mode loop gain at 1 kHz
     - >= 40 dB
     - 42.4 dB
     - 42.2 dB
     -
     - ext
   * - Common-mode loop crossover
     - >= 100 kHz
     - 234 kHz
     - 205 kHz
     -
     - ext
   * - Settling of every common mode after a 10 us supply ramp
     - <= 200 us
     - 15.5 us
     - 16.4 us
     -
     - ext
   * - Output offset, inputs shorted, code 16, before trim
     - sigma <= 4 mV
     -
     -
     - sigma of 50: 3.21 mV (tt), 3.69 mV (ss)
     - ext
   * - Supply power, idle (tt)
     - <= 0.5 mW
     - 0.145 mW
     - 0.145 mW
     -
     - ext
   * - Model cutoff against transistors at the model's trimmed code
     - -3 to 3 %
     - +0.086 %
     - +0.092 %
     -
     - model, ext
   * - Trim yield, 200 draws of process and mismatch (section 5)
     - >= 99 %
     -
     -
     - 100 %, worst error -1.74 %
     - model

5 Trim procedure and yield
==========================

The production trim runs at 27 C and 1.8 V. Two tones of 10 kHz and 200 kHz
are applied together, and the gain at 200 kHz over the gain at 10 kHz is
compared with -3.01 dB. A binary search sets the five bits from TRIM4 down and
keeps a bit while the gain is still above -3.01 dB. Of the two codes that
bracket the threshold, whose gains the search has already measured, the one
whose gain is nearer -3.01 dB is kept, so the search error is at most half a
step. The routine is mellowpass/tester.py, and the trim bench runs it on the
transistor filter at every corner and on 20 mismatch samples.

The trim yield is taken on the model, which runs the same search
(measure.bracket_search) on the model's gain. Each of 200 fixed-seed samples at
the typical corner draws the kit's mismatch of every device of the four cells,
the bias block and the ten capacitor cells in its block runs. The sample's
seed also draws a process point for three families, the transistors, the
resistors and the MIM capacitors, each anywhere between the kit's slow and fast
corner files (uniform), and samples 1 to 8 sit at the eight combinations of the
ends. The block runs at 1.8 V, 1.62 V and 1.98 V and 27 C give the model of
the sample, the search trims it at 1.8 V, and the sample passes when the
cutoff at both supply ends (and at 1.8 V) is within 3% of 200 kHz. The draws
at the ends reproduce the kit's ss and ff corners (doc/failures.rst 3.3).

The yield of the CI run is given in the following table.

============================== =======================================
Figure                         Value
============================== =======================================
Samples trimmed within 3 %     200 of 200
Worst error                    -1.74 % (sample 150, 1.62 V, code 5)
Largest positive error         +1.50 % (sample 179, 1.98 V, code 2)
Sigma of the worst error       1.04 %
Misses                         none
============================== =======================================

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

The parameters come from two ngspice decks at the run's corner, supply and
temperature (mellowpass/blocks.py). The first holds the four gm_cell instances
fed by the bias block, inputs driven about 0.9 V and outputs held at 0.9 V. Two
AC runs at 200 kHz give the four Y parameters, a DC sweep over the full-scale
+-0.15 V gives gm, the cubic and the offset, and one .noise run a cell gives the
input noise. The second deck holds the ten capacitor cells of the biquad, each
driven from its own source, and an AC run at every code gives the node
capacitance per side. The parameters at tt, 1.8 V and 27 C, as the model bench
printed them in the CI run (row model_trim_step at tt), are given in the
following table. Without mismatch the four cells are equal. C1 and C2 hold the
capacitor cells and the wire load, and C2 the 1 pF load as well.

========================================= ===================
Parameter                                 Value
========================================= ===================
gm, each cell                             13.98 uS
go, per side                              0.564 uS
cin, per side                             464.8 fF
cout, per side                            351.1 fF
cf, OUTP to INP                           131.4 fF
cx, INP to OUTP                           52.0 fF
g3, cubic of the output current           -8.42 uA/V^3
Input noise, white                        46.98 nV/rtHz
Input noise, flicker corner               1.28 kHz
C1 per side, code 0 and code 31           12.07 pF, 20.73 pF
C2 per side, code 0 and code 31           22.25 pF, 39.57 pF
========================================= ===================

6.3 Agreement with the transistors
----------------------------------

The model bench trims the model at 1.8 V and 27 C with the tester's search and
compares the model's cutoff at that code with an AC run of the transistor
filter at the same code, at the run's corner, supply and temperature. The
results of the CI run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Code
     - Model (kHz)
     - Transistors (kHz)
     - Agreement
   * - tt
     - 1.62 V, -20 C
     - 12
     - 209.00
     - 208.96
     - +0.018 %
   * - tt
     - 1.98 V, -20 C
     - 12
     - 210.96
     - 210.89
     - +0.037 %
   * - tt
     - 1.62 V, 85 C
     - 12
     - 186.32
     - 186.16
     - +0.086 %
   * - tt
     - 1.98 V, 85 C
     - 12
     - 188.77
     - 188.68
     - +0.049 %
   * - ss
     - 1.62 V, -20 C
     - 2
     - 206.49
     - 206.39
     - +0.049 %
   * - ss
     - 1.98 V, -20 C
     - 2
     - 208.30
     - 208.27
     - +0.011 %
   * - ss
     - 1.62 V, 85 C
     - 2
     - 185.20
     - 185.06
     - +0.075 %
   * - ss
     - 1.98 V, 85 C
     - 2
     - 187.47
     - 187.37
     - +0.057 %
   * - ff
     - 1.62 V, -20 C
     - 27
     - 209.70
     - 209.63
     - +0.034 %
   * - ff
     - 1.98 V, -20 C
     - 27
     - 211.85
     - 211.74
     - +0.052 %
   * - ff
     - 1.62 V, 85 C
     - 27
     - 185.52
     - 185.35
     - +0.092 %
   * - ff
     - 1.98 V, 85 C
     - 27
     - 188.17
     - 188.05
     - +0.062 %

Every point agrees within 0.1%, against the row's 3%. The model's largest step
between adjacent codes (project row model_trim_step, at each corner's own
supply and temperature) is 2.34% at tt, 2.36% at ss and 2.31% at ff.

The model's noise and THD, for reference beside the transistor benches, are
given in the following table. The transistor benches take the code nearest
200 kHz at 27 C and the model its own trimmed code. At ss and 1.62 V the
transistor benches take code 1 and the model code 2, which explains the 1% of
noise there. The
model's THD comes from the cubic alone and reads 0.1 to 0.7 dB below the
transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Noise, model (uVrms)
     - Noise, noise bench (uVrms)
     - THD, model (dBc)
     - THD, thd bench (dBc)
   * - tt
     - 1.62 V, -20 C
     - 43.31
     - 43.34
     - -62.39
     - -62.05
   * - tt
     - 1.98 V, -20 C
     - 43.83
     - 43.82
     - -63.30
     - -63.06
   * - tt
     - 1.62 V, 85 C
     - 50.68
     - 50.74
     - -62.41
     - -61.72
   * - tt
     - 1.98 V, 85 C
     - 51.44
     - 51.45
     - -63.15
     - -62.79
   * - ss
     - 1.62 V, -20 C
     - 46.46
     - 47.00
     - -64.90
     - -64.79
   * - ss
     - 1.98 V, -20 C
     - 47.05
     - 47.01
     - -65.82
     - -65.64
   * - ss
     - 1.62 V, 85 C
     - 54.26
     - 54.93
     - -64.84
     - -64.27
   * - ss
     - 1.98 V, 85 C
     - 55.08
     - 55.08
     - -65.58
     - -65.25
   * - ff
     - 1.62 V, -20 C
     - 39.61
     - 39.66
     - -59.21
     - -58.75
   * - ff
     - 1.98 V, -20 C
     - 40.05
     - 40.07
     - -60.10
     - -59.75
   * - ff
     - 1.62 V, 85 C
     - 46.51
     - 46.59
     - -59.36
     - -58.71
   * - ff
     - 1.98 V, 85 C
     - 47.18
     - 47.21
     - -60.09
     - -59.71

7 Cutoff over temperature at a trimmed code
===========================================

A trimmed part keeps its code, and the cutoff then moves with temperature,
mostly through the share of 1 / Gm that the input pair holds. The following
table gives the cutoff at tt and 1.8 V at code 12, the code trimmed at 27 C,
from the model bench runs of ``make plots`` (transistors from an AC run of the
filter with the extracted gm_cell, model from block runs of the same cells).

=========== ================== ===========
Temperature Transistors (kHz)  Model (kHz)
=========== ================== ===========
-20 C       210.15             210.21
0 C         205.99             206.10
27 C        200.37             200.43
50 C        195.39             195.53
85 C        187.86             187.98
=========== ================== ===========

The cutoff falls by about 0.21 kHz (0.11%) per degree, 11% of the nominal
cutoff over the range, and the model tracks it within 0.08%.

8 Typical curves
================

The curves below were made by ``make plots`` from ``signoff sim`` runs of the
extracted gm_cell, at tt, 1.8 V and 27 C unless the title says otherwise. The
cutoff against code is shown at each process corner with its own passives and
supply end (tt at 1.8 V, ss at 1.62 V, ff at 1.98 V), all at 27 C, and its
values are listed in cutoff_code.csv. The distortion curve sweeps the
differential amplitude of the 10 kHz tone at the code trimmed at 27 C.

.. image:: response.png

.. image:: cutoff_code.png

.. image:: cutoff_temperature.png

.. image:: noise.png

.. image:: thd_amplitude.png

.. image:: cmfb_loop.png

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

Offset is not trimmed. The output offset sigma is about 3.2 mV at the typical
corner and 3.7 mV at the slow corner, which a converter with offset
calibration removes.

The trim holds at 27 C only. At the temperature ends the trimmed cutoff moves
by about +5% at -20 C and -6% at 85 C (section 7), which the converter's
decimation filter must allow for. The specification holds the trimmed cutoff
at 27 C.

10 Layout
=========

The transconductor cell gm_cell is drawn by layout/gm_cell.py (44.1 um by
104.8 um, 4621 um^2). The input pair is a common-centroid checkerboard of
two-finger units, the degeneration halves are four segments each, interleaved,
and the tail, bias and load units sit in matched arrays with dummies at their
ends and guard rings around each block. DRC (KLayout deck and Magic) finds no
error and LVS matches in the CI run. The bias block and the capacitor cells
are not drawn yet.

.. image:: gm_cell_layout.png

====================
mellowpass datasheet
====================

1 Description
=============

mellowpass is a fully differential second-order gm-C Butterworth low-pass
filter on SKY130 for the anti-alias slot ahead of a sigma-delta converter. Its
cutoff is trimmed to 200 kHz by a 5-bit binary capacitor array whose code is
held on five pins. The filter runs from 1.62 V to 1.98 V and from -20 C to
85 C. Every figure in this datasheet comes from simulation of the extracted
transconductor cell (gm_cell, drawn and extracted with its capacitance) with
the schematics of the bias block and the capacitor arrays.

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
TRIM0..4   input     1.8 V CMOS levels, static after trim, code 31 adds most
                     capacitance
========== ========= ========================================================

3 Operation
===========

The cutoff is the frequency at which the gain falls 3.01 dB below the gain at
10 kHz at the same code. The figures in this section come from the full
sign-off run that section 3 of the README names. Before trim it lies between
207 and 330 kHz at code 0 and between 118 and 190 kHz at code 31 over process,
and each code step lowers it by at most 2.40%. The nominal passband gain is
0.97 to 0.98, set by the cells' output conductance.

The production trim runs at 27 C and 1.8 V. Two tones of 10 kHz and 200 kHz
are applied together, and the gain at 200 kHz over the gain at 10 kHz is
compared with -3.01 dB. A binary search sets the five bits from TRIM4 down,
keeping a bit while the gain is still above -3.01 dB. Of the two codes that
bracket the threshold, whose gains the search has already measured, the one
whose gain is nearer -3.01 dB is kept, so the search error is at most half a
step. The routine is
mellowpass/tester.py.

Offset is not trimmed. The output offset has a sigma of 3.2 mV at code 16 at
the typical corner and 3.7 mV at the slow corner (50 samples each).

4 Application notes
===================

A switched-capacitor sampler must not load OUTP and OUTN directly. Its charge
kicks act as a resistor of about 1 / (fs * Cs) on the integrating node, which
lowers Q and the passband gain. Drive the sampler from the converter's input
buffer.

The VCM pin feeds only gates, so a high-impedance reference can drive it. IREF
sets every bias current, and the cutoff follows Gm, which moves with the tail
current by about a quarter of its share. A reference that drifts between trim
and use moves the trimmed cutoff with it.

5 Typical curves
================

The curves below were made by ``make plots`` from ``signoff sim`` runs with the
extracted gm_cell, at tt, 1.8 V and 27 C unless the title of a curve says
otherwise. The cutoff against code is shown at each process corner with its own
passives and supply end (tt at 1.8 V, ss at 1.62 V, ff at 1.98 V), all at 27 C,
and its values are listed in cutoff_code.csv. The distortion curve sweeps the
differential amplitude of the 10 kHz tone at the code trimmed at 27 C.

.. image:: response.png

.. image:: cutoff_code.png

.. image:: noise.png

.. image:: thd_amplitude.png

.. image:: cmfb_loop.png

The sign-off results at every corner are listed in section 3 of the README.

6 Layout
========

The transconductor cell gm_cell is drawn by layout/gm_cell.py (44.1 um by
104.8 um). The input pair is a common-centroid checkerboard of two-finger
units, the degeneration halves are four segments each, interleaved, and the
tail, bias and load units sit in matched arrays with dummies at their ends and
guard rings around each block.

.. image:: gm_cell_layout.png

==========================
mellowpass design review
==========================

1 Method
========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand
calculation and reported only faults that they could show. A second reading of
the plan later added two cases on the filter shape and the passband gain. The
landed design was then read and simulated one bench and one corner at a time,
which gave cases D1 to D6, and the CMFB that D1 changed was reviewed again by a
reviewer who had only the specification and the new cell (section 3). The
table below keeps every case, its severity, the fix and the test or run that
covers it.

2 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three cells drive node v1, each with its own CMFB. Breaking one loop
       with the other two closed measures L / (1 + 2L), which never reaches
       0 dB, so a per-cell margin has no crossing.
     - high
     - gm_cell has separate VCMFB and VLG ports, joined in mellowpass. The
       cmfb bench wires the leaf cells and breaks all three v1 links at once
       (Tian's method, one injection in each) and the v2 link alone. The
       margin routine raises when the loop gain never crosses 0 dB.
     - cmfb bench (cmfb_pm at every corner); unit tests of the margin routine
       and of the loop-gain combination
   * - R2
     - A one-sided search leaves up to a whole step of error, an absolute
       -3.01 dB decision is biased by the passband loss, and the supply moves
       the cutoff after trim.
     - high
     - The tester measures the two bracketing codes and keeps the one nearer
       -3.01 dB. Gain is the 200 kHz tone over the 10 kHz tone at the same
       code. The trim runs at 1.8 V and the cutoff is checked at the run's
       supply.
     - trim bench (trim_cutoff); unit tests of the search with the threshold
       between codes in both orders, with passband droop and with a skipped bit
   * - R3
     - The first Gm budget needed a pair gm/ID that the LVT device cannot
       reach, so code 0 at ss fell below 200 kHz.
     - high
     - The first-order point takes 2/gm from the gm/ID table of the sizing
       flow, with R near 53 kOhm.
     - sizing report (table point against the table's gm/ID); codes bench
       (trim_reach_top)
   * - R4
     - Identical trim cells on both nodes leave C2 above 2 * C1 once the load
       and device capacitance count, which lowers Q and the trim range.
     - medium
     - All integrating capacitance is one unit MIM. fixcap1 and fixcap2 are
       separate cells sized for C2 = 2 * C1 with the load, device and
       off-state capacitance counted.
     - codes bench (trim_reach_top, trim_reach_bottom, trim_step, printed Q)
   * - R5
     - A model that takes capacitance from the netlist alone leaves out the
       load and the device capacitance and reads the cutoff 3 to 5% high.
     - high
     - The model takes the cells' input and output capacitance from gm_cell
       simulations at the same corner and adds the load.
     - model bench (model_agreement and model_agreement_50k at every corner)
   * - R6
     - At a temperature end no code reaches 200 kHz, so a search for the
       nearest code finds no crossing.
     - medium
     - The code is searched at 27 C, where every corner reaches 200 kHz, and
       kept at the temperature ends (D3). The search routine still returns
       the end code when no code reaches the target.
     - noise, thd and function benches at every corner; unit test of the
       search on responses that never reach the target at either end
   * - R7
     - A common mode read from an operating point may be unsettled, since a
       failed operating point silently becomes a transient one.
     - low
     - vocm_v comes from the end of a settled transient.
     - cmfb bench (cmfb_vocm)
   * - S1
     - At Q = 0.707 the cutoff has no first-order sensitivity to C1, so a
       fixcap1 far too large (Q of 0.84) passes every locked row.
     - medium
     - The codes bench reports, for every code, the gain at half the measured
       cutoff relative to 10 kHz less the Butterworth value of -0.263 dB.
     - project row passband_shape, held to +-0.2 dB at every corner
   * - S2
     - Every gain figure is a ratio, so gm1's negative input wired to VCM
       (gain 0.5) or an inverted output passes every locked row.
     - medium
     - The function bench also reports the signed 10 kHz gain from
       INP - INN to OUTP - OUTN.
     - project row passband_gain, held between +0.95 and +1.05 at every corner
   * - D1
     - The pfet_01v8 loads need about 1.34 V of source-gate voltage at ss,
       -20 C, so VCMFB sat near 0.29 V at 1.62 V and the VCM-side CMFB
       sensing devices ran in triode at every process corner (vds - vdsat
       down to -62 mV). The loop gain at 1 kHz fell to 33 to 36 dB and the
       output node's crossover to about 70 kHz, while every locked row passed.
     - medium
     - The loads and the CMFB diode units are pfet_01v8_lvt, sized again by
       the flow with a bound on the load's source-gate voltage at ss and a
       floor on the VCMFB pole. The cmfb bench prints each node's loop gain
       at 1 kHz and its crossover.
     - project rows cmfb_gain (40 dB) and cmfb_crossover (100 kHz) at every
       corner; headroom run at every corner and crossing (``make headroom``,
       50 mV on every device, crossings and headroom note); unit tests of
       the gain and crossover routines
   * - D2
     - When no code's cutoff could be measured, the code search kept code 0,
       and its measure waiver let the noise, thd and function benches report
       figures from a broken filter.
     - low
     - The search counts the codes it measured, prints codes_measured and
       stops ngspice with an error unless all 32 were found. The waivers are
       removed.
     - noise, thd and function benches at every corner; unit tests on an RC
       deck with no cutoff in the sweep and one with three codes outside it,
       both of which must fail
   * - D3
     - At -20 C and 85 C the benches picked the code nearest 200 kHz at that
       temperature, a capacitance that no trimmed part has.
     - low
     - The search runs at 27 C at the run's corner and supply
       (``option temp=27``), and the next reset restores the run's
       temperature with that code. The benches print code, fc27_khz and
       fc_khz.
     - noise, thd and function benches at every corner; unit test in which an
       RC deck at 85 C must choose its 27 C code
   * - D4
     - The sizing flow simulated its own copy of the transconductor, with one
       load device a side and other junction areas, so the product netlist
       was never simulated at the chosen point. Its fit errors were in-sample
       only, and its tests passed a flow that ignored its seed, forced every
       sample saturated, skipped the discard or dropped the bound tightening.
     - medium
     - The flow writes cells/ota.spice with the writer that makes every
       experiment sample, and the final run simulates that file after
       checking it is the writer's text. Sixteen fresh seeded points give
       out-of-sample errors, and each bound is tightened by the larger
       maximum error.
     - sizing report (out-of-sample columns); flow unit tests that run the
       whole flow on a fake simulator and fail for each of the four broken
       flows; a test that holds cells/ota.spice to the writer's text
   * - D5
     - Offset was drawn at the typical corner only, and the CMFB, trim-range
       and trim figures had no mismatch run.
     - medium
     - Project row offset_extremes (50 samples at ss, -20 C, 1.62 V and ff,
       85 C, 1.98 V, sigma at most 4 mV) and 10-sample rows at tt at both
       supply ends for the CMFB margin and level, trim step, passband shape
       and trimmed cutoff, every sample held. A probed run showed that every
       deck of one trim sample draws the same mismatch.
     - rows offset_extremes, cmfb_pm_mismatch, cmfb_vocm_mismatch,
       trim_step_mismatch, passband_shape_mismatch, trim_cutoff_mismatch;
       design notes, section 2.1
   * - D6
     - After the five-bit search the two bracketing codes were simulated a
       second time.
     - low
     - The search keeps each code's gain and reuses it, so no code is
       measured twice.
     - trim bench (trim_cutoff, trim_cutoff_mismatch); unit test that counts
       the measurements across crossings in both orders and checks the
       choice against the earlier search
   * - M1
     - With the bias divided by four for the 50 kHz mode, the loads' gm/ID
       rises 1.5 to 1.8 times, and with it their share of the cell's offset,
       so the filter's output offset sigma would reach 4.6 to 6.3 mV against
       4 mV.
     - high
     - The cell divides its own tail by switching off three of its four tail
       units and puts its two load units a side in series, so every
       signal-path device keeps its current density and gate area in both
       modes (section 5). The sizing flow fits the offset in both modes and
       holds the 50 kHz estimate at 2.05 mV (sizing report: 1.918 mV at
       200 kHz, 2.03 mV at 50 kHz).
     - rows offset_50k (tt) and offset_extremes_50k (ss at -20 C and 1.62 V,
       ff at 85 C and 1.98 V), 50 fixed-seed samples each; the flow's offset
       fits in both modes with in-sample and out-of-sample errors (sizing
       report)
   * - M2
     - An extracted top cell has the CMFB joins as inner nets and no biquad,
       so the cmfb bench, which opens each join of biquad's ports, could not
       run on a drawn core.
     - high
     - Later work, on the macro drawn whole: biquad is drawn as its own cell
       with the eight joins as pins, and the top cell adds only the joins.
       Until then the cmfb rows run on the hand-written biquad with the
       extracted gm_cell, bias block and capacitor arrays.
     - the macro drawn whole, not built yet. Until it is, the cmfb rows of
       both modes run on the hand-written biquad with the extracted blocks
   * - M3
     - Every row, the model and the yield again in a second mode would about
       double CI's time, and a trim bench at 2.5 kHz with the 200 kHz time
       step would cost four times more.
     - medium
     - The tester's and the function bench's time steps and windows scale
       with the mode. The mode bench steps BW50 both ways in one deck. The
       other benches take the mode as a parameter and run once a mode,
       because the sign-off command runs each point of a row as a deck of
       its own. The 50 kHz trim mismatch samples and yield run as
       ``make mismatch50k`` with their results in the datasheet.
     - CI note, section 1 (wall time of the two-mode run)
   * - E1
     - With gm4's inputs uncrossed the filter latches and its output switches
       between about +1.4 V and -1.4 V, yet the function bench read 82.4 dB
       of rejection, because a tone fit on a square wave still finds a large
       10 kHz component and no 2 MHz one.
     - medium
     - The function figure fits both tones and counts what they leave
       unexplained (the residual's rms) as a stopband component, so a
       rejection is high only when the output is a linear copy of the two
       tones. The bench also fails when its input is not the two tones.
     - planted fault uncrossed_damping, caught by function_typical; unit
       tests on a square wave, a clipped sine and clean two-tone signals with
       a known ratio in both orders
   * - E2
     - The yield drew each sample's process uniformly between the kit's
       corner files, which is not how the foundry states the spread.
     - low
     - Each draw after the eight corner combinations draws the kit's 49
       process statistics (the vary lines of its global model file) in
       Python from its seed and writes them as plain values, because the
       kit's mc section cannot carry one process point a sample (design
       notes, 3.4). The uniform draw stays as ``make yield-box``, and the
       datasheet gives both yields with every miss.
     - row trim_yield in CI (200 of 200 in the run of 039bfbd);
       ``make mismatch50k`` and ``make yield-box`` (datasheet, section 5);
       tests/test_trimyield.py
   * - F1
     - A clean-clone CI run took 2790 s on 8 cores and about 338 core-minutes,
       so a 2-core machine would need about three hours against CI's two-hour
       limit. Each alterparam and reset of a 32-code search held about 30 MB
       more, 1.8 GB a function run.
     - high
     - The code search (code_search.sp) sets the code on the trim sources'
       DC values, bisects in five AC runs and measures the code and its two
       neighbours, then one alterparam and reset set the code for the
       transient and return the bench to its own temperature. The codes bench
       sets every code the same way without a reset. The tester measures its
       reference tone once a trim and the target tone alone over four
       periods, with the code held from the operating point. The offset is
       read from the operating point, and the run fails when ngspice fell
       back to a transient. The mode bench's windows are the row's 200 us and
       the 20 us of the final value. The decks without a transient and the
       block decks start Newton's method from node sets, with tolerances
       that take it to gmin stepping's solution (design notes, 1.16), and
       the THD tone runs at a 100 ns step. No row, corner point or sample was
       dropped. The clean-clone CI run took 1507 s and 184 core-minutes, and
       its largest process held 0.52 GB.
     - CI note, sections 1 to 4 (wall time, core-minutes, per-bench table,
       largest ngspice run of each bench, codes and figures against the run
       before the change);
       unit tests of the search deck on RC filters, of the short tone records
       on an exact Butterworth response, and of the operating-point check on
       ngspice's own fallback output
   * - F2
     - ``make size`` on a clean clone no longer wrote the committed cell
       (load units 3.42/7.27 against 3.32/7.36), its report listed XK at
       l = 0.15, and the CMFB diodes and the layout kept the load size in
       tables of their own.
     - medium
     - The flow writes cells/ota.spice and cells/cmfb.spice from one table,
       the mode switches included, and the layout reads every size from the
       netlists. ``make size-check`` runs the flow again and fails when either
       cell or the sizing report differs from what is committed.
     - ``make size-check`` (run by ``make release``; CI note, section 5);
       test_committed_cmfb_is_the_writer_text,
       test_cmfb_diodes_are_load_units_and_tails_tail_units,
       test_hand_written_bias_units_are_the_tail_unit, tests/test_layout.py;
       LVS of gm_cell
   * - F3
     - The off output switch XS leaked 19.5 nA at ff, 1.98 V and 85 C, and the
       50 kHz output common mode followed VDD at -24.0 dB. With BW50 moving
       with VDD a second path left 36 to 38 dB at 1.62 V.
     - medium
     - The bias block buffers BW50 on the macro's supply. XS is LVT with
       l = 1, XU and XK are short and wide (l = 0.35), because the second
       path was XK's on-resistance following VDD (design notes, 1.17).
     - supply bench (supply_rejection and supply_rejection_50k, at least
       30 dB at every corner, supply end and temperature end)
   * - F4
     - The offset margin lay inside the scatter of a 50-sample draw (flow
       bound 2.03 mV a cell, about 3.9 mV predicted at ss).
     - high
     - Longer loads, with the CMFB diodes doubled to hold the VCMFB pole, and
       flow bounds of 1.70 and 1.80 mV a cell (design notes, 1.18).
     - ``make offset500`` (500 samples at tt and both offset_extremes
       points, both modes, at most 3.4 mV, datasheet section 4); the
       offset rows in CI
   * - F5
     - The mode row held the common mode within 5 mV of 0.9 V, while mismatch
       alone gives it a sigma of about 3.6 mV.
     - medium
     - The mode change settles against the part's own final differential
       value (1 mV) and common mode (5 mV). The common mode's level is held
       by the 50 mV rows.
     - mode_change; ``make mode-mismatch`` (ten samples at both supply
       ends, datasheet section 4);
       test_mode_common_mode_settles_to_its_own_level
   * - F6
     - A BW50 high level below VDD raised the XS leak, and a 1.62 V driver
       with VDD at 1.98 V turned XS on.
     - medium
     - The pin drives only the bias block's buffer. The datasheet gives the
       pin's input levels.
     - mode_pin_low_drive_50k (50 kHz common mode within 50 mV of 0.9 V
       with BW50 at 1.62 V and VDD at 1.98 V, ff, 85 C)
   * - F7
     - An open BW50 pin left the mode inverter at mid-rail with every mode
       switch half on.
     - low
     - A narrow mirror of the reference diode pulls the pin down with about
       0.1 uA, so an open pin selects 200 kHz.
     - function_pin_open, cutoff_pin_open and power_pin_open at tt
   * - F8
     - The CI note, README and design review spoke of issues rather than of
       the design and its runs.
     - low
     - Rewritten to speak of what is built and run.
     - these documents
   * - F9
     - Single slips in the measurement code that changed a figure and passed
       every unit test: the mode bench's fall settling timed from the rise,
       the function residual and rejection without their factor of sqrt(2),
       the Q fit unpacked the wrong way round, THD read from OUTP alone, the
       tester's reference left at 10 kHz in the 50 kHz mode, the yield's
       worst error and count taken at 1.8 V only, the monomial box range with
       the sign of its high end dropped, and the simulator's exit code
       ignored.
     - medium
     - A known-answer test for each, which fails with the slip made and
       passes without it.
     - test_mode_fall_settling_is_timed_from_the_fall (117.8 us after the
       fall), test_function_counts_a_spur_as_residual_and_against_the_rejection
       (5.10% and 25.85 dB), test_codes_fits_the_q_at_both_ends (Q 0.84),
       test_thd_ignores_a_common_mode_harmonic,
       test_50khz_trim_reads_the_cutoff_against_its_own_reference,
       test_yield_sample_takes_the_worst_supply,
       test_box_range_of_a_falling_monomial,
       test_batch_run_with_a_failing_exit_and_no_output_fails
   * - F10
     - The README named the one-cell CMFB margin among the least margins
       while the passband gain rows sit closer, the datasheet's
       characteristics table did not mark the 50 kHz yield as coming from
       ``make mismatch50k``, and its temperature text disagreed with its own
       table in the 50 kHz mode.
     - low
     - The README lists the figures nearest their limits from its own
       results table, the table entries name their run, and the temperature
       text gives each mode's figures from the table.
     - README section 3; datasheet sections 4 and 7

3 Review of the LVT-loaded CMFB
===============================

The cell with LVT loads was reviewed by a reviewer who had only the
specification and the cell's netlists. The review simulated the whole biquad
on the schematic at the twelve corner points, tt at 1.8 V and 27 C, two
crossings and several 27 C points, and found no failing case. The cases
worked are listed in the following table with the figure nearest its limit.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Worst figure in the review
     - Covered by
   * - Polarity of the common-mode loop
     - negative feedback, loop phase near 0 deg at DC
     - margin routine, which refuses positive feedback
   * - Headroom at rest, four cells and bias, 15 corner points
     - 165 mV on the CMFB tails at ss, low passives, 1.62 V, -20 C
     - ``make headroom`` (crossings and headroom note)
   * - Headroom with 300 mVpp at 10 kHz and 200 kHz
     - 142 mV on the CMFB tails at ss, -20 C
     - not in a bench; recorded here
   * - Loop gain at 1 kHz
     - v1 42.1 dB at 1.62 V, 85 C; v2 40.6 dB at code 31 with high
       passives, 1.62 V, 85 C, a code that trim does not choose there
     - cmfb_gain (code 0, every corner)
   * - Crossover
     - v1 621 kHz; v2 119 kHz at the same code-31 point, 214 kHz at code 0
     - cmfb_crossover (code 0, every corner)
   * - Phase margin
     - v1 60.1 deg at code 0, low passives, ff, 1.98 V, 85 C; 200 fF more on
       each VCMFB net and 100 fF more on each VLG net bring it to 55.1 deg
     - cmfb_pm and cell_cmfb_pm on the extracted cell
   * - Start-up from a 10 us ramp, outputs from 0 V, 100 runs with three VCM
       timings and two reference timings
     - no latch, every case at VCM within 16 us
     - startup row
   * - Output offset of four cells
     - 3.51 mV sigma over 500 samples at ss, 1.98 V, -20 C
     - offset and offset_extremes rows
   * - Output common mode under mismatch
     - sigma 3.6 mV, worst sample 12 mV from 0.9 V
     - cmfb_vocm_mismatch

Three margins are thin and are watched. The offset sigma of about 3.5 mV at
ss leaves 0.5 mV to the specification's 4 mV. The v1 loop gain at 1.62 V and
85 C is 2 dB above its 40 dB row. A 150 mV differential output lowers the v2
crossover by about 20%, which no small-signal row sees.


4 Review of the model
=====================

The model (mellowpass/model.py, its block runs in mellowpass/blocks.py, the
model bench and the yield draws) was reviewed against the specification by a
reviewer who had no part in it and got only the specification, the model's
code and its description. The cases worked and the faults found are listed in
the following table. Every case was run on the extracted gm_cell with the
schematic capacitor cells and bias block, without mismatch unless stated.

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Fix or reason for none
     - Covered by
   * - Model bench at tt (five temperatures), ff 1.98 V 85 C, ss 1.62 V
       -20 C, as first committed
     - high: no value at any run. The cell deck's save list made ngspice
       drop its noise vectors, so the bench exited with an error
     - ``save all`` before the noise runs (design notes, 3.2)
     - model_agreement and model_trim_step, every corner
   * - THD at tt, 1.8 V, 27 C, code 12, 150 mV peak
     - medium: model -64.66 dBc against -62.53 dBc from the thd bench. The
       cubic of a fifth-order fit over +-0.3 V fell 2 dB short of the cell's
       own third harmonic at full scale
     - cubic fitted over +-0.15 V alone, model now -62.74 dBc at the same
       point (section 6 of the datasheet)
     - model bench prints thd_dbc beside the thd bench's figure
   * - Misses of the 200 yield draws
     - medium: the sign-off prints only the mean of the 0/1 figure
     - ``make test`` and ``make yield`` print the yield and every miss with
       its draws and error (mellowpass/trimyield.py --report)
     - trim_yield row and the report after it
   * - Device capacitance at ff 1.98 V 85 C and ss 1.62 V -20 C, crossed
       cells gm2 and gm4
     - no fault: model within +0.08% of the transistors at codes 0, 31 and
       the trimmed code. Flipping gm2's transcapacitance moves the cutoff
       0.8%, dropping its input capacitance 1.5%, so a sign slip would show
     - none needed
     - model_agreement
   * - MIM edge term, codes 0 and 31, off-state units with their switch
     - no fault: codes 0 and 31 agree within 0.08% at both process
       extremes. The block run carries the off switch and the bottom-plate
       wire, and one unit size scales fixed and trim parts alike
     - none needed
     - model_agreement, model_trim_step
   * - Temperature ends, trim at 27 C
     - no fault: the trim block runs are at 1.8 V and 27 C, the check runs at
       the run's supply and temperature, as is the transistor AC run. At ss,
       27 C the tester's tone gains match the model's within 0.02 dB and both
       pick code 2
     - none needed
     - model_agreement
   * - Noise at tt, 1.8 V, 27 C, code 12
     - no fault: model 47.11 uVrms, noise bench 47.13 uVrms
     - none needed
     - model bench prints vn_uvrms beside the noise bench's figure
   * - Process draws at +-1 against the kit's ss and ff headers
     - no fault: MIM unit, res_high_po and LVT nfet currents equal to six
       digits
     - none needed
     - design notes, 3.3
   * - Wording of gm and of the capacitor counts
     - low: gm was called a differential output current, and
       cells/capacitors.py claimed C2 = 2 * C1 with device capacitance counted
     - gm is named as the current out of OUTP per volt of differential input,
       and the capacitor comment gives the ratio of 1.64 to 1.78 and the Q
     - not in a test

The reviewer did not run the cross combinations (ff at -20 C, ss at 85 C) or
the full 200-draw yield. Those points are covered by the model_agreement row at
every corner and both temperature ends and by the trim_yield row in CI.

5 Review of the two-mode cell
=============================

5.1 Choice of topology
----------------------

The 50 kHz mode divides the cell's Gm by four. The cell does it itself, so
that every signal-path device keeps its current density and its gate area in
both modes. Each degeneration half grows from 4 to 16 segments of one unit,
and the NMOS switches XW1 and XW2 short the 12 added segments at 200 kHz from
the tail side, where only common mode lies. Three of the four tail units are
switched off at 50 kHz, and the two load units of each side go from parallel
to series, so each load unit carries the tail's current share of its mode at
the same gate area. The CMFB and the bias block run unchanged in both modes.

The alternative that the plan weighed first, dividing the bias current by
four, raises the loads' gm/ID by 1.5 to 1.8 times, and with it their share of
the cell's offset, so the 50 kHz output offset would reach 4.6 to 6.3 mV
against 4 mV (finding M1 below). The chosen topology holds the 50 kHz offset
sigma near the 200 kHz one (sizing report, both modes side by side).

Three details follow from it. The always-on enable XE1, gate on VDD, gives
the first tail unit the same drain path as the three switched ones, so the
four units match at 200 kHz. The lower load units XL2 and XL4 sit in their
own wells on their sources, because a body at VDD made the series pair mirror
0.481 of the CMFB diode's current instead of 0.5 (design notes, 1.10). The
output switches XS1 and XS2 are LVT and 5 um wide, because they pass the load
current near 0.9 V with body effect. The series switches XK1 and XK2 are
0.8 um long, about 8 kOhm when on, which takes the series pair's remaining
excess over half the diode current; with 0.15 um the 50 kHz common mode sat up
to 5.3 mV above VCM and missed the mode row's 5 mV band at ff, 85 C and 1.98 V
(design notes, 1.14).

5.2 Independent review
----------------------

The two-mode cell was reviewed by a reviewer who had no part in it and got the
specification, the architecture's section on the second bandwidth, the cell's
netlists, the layout script and the sizing report. Every figure comes from the
reviewer's own ngspice decks on the schematic netlists, without mismatch. The
cases worked are listed in the following table, and none showed a fault.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Case
     - Worst figure in the review
     - Covered by
   * - Segments shared by both modes, and the layout's centroid
     - The four segments of each half carry the signal in both modes with the
       same resistance (24.27 kOhm at tt). The added rows are placed ABBA
       about the same centre, and all four groups have their centroid on
       row 16.5.
     - LVS of the drawn cell; codes bench in both modes
   * - On-resistance of XW at 200 kHz, with body effect
     - 143.9 Ohm at ff, 1.62 V, 85 C (0.66% of a half), which lowers Gm by
       0.54%, far below one 2.4% trim step
     - codes and trim rows of both modes
   * - Off-state leakage of XW at 50 kHz, ff, 85 C
     - 4.9 pA of drain junction leakage, 4e-6 of the half current
     - none needed
   * - Headroom with 300 mVpp at 10 kHz, ss, 1.62 V, -20 C, both modes
     - 157 mV on the CMFB tail at 50 kHz; the switches that are on drop at most
       10 mV with at least 239 mV of overdrive
     - ``make headroom`` (crossings and headroom note)
   * - Series loads at 50 kHz, own wells, output common mode of a free cell
     - 3.6 mV from 0.9 V at ff, 1.98 V, 85 C; with the wells at VDD it would
       be 7.1 mV
     - cmfb_vocm_50k
   * - Floating nodes and charge at a mode change, tt and ss
     - No node floats in either mode. The common mode peaks 7.3 mV away and is
       back within 1 mV in 6.2 us. XW's gate charge lands as common mode.
     - mode_change row at every corner and both supply and temperature ends
   * - Inverter of BW50 in the bias block at 1.62 V
     - No static current above 47 nA (ff, 85 C, XPI off); threshold 0.75 to
       0.84 V
     - power_50k
   * - One half's switch gate on the wrong phase
     - Cell Gm 6.26 uS against 13.99 uS at 200 kHz, filter output offset
       -1378 mV, cutoff at code 16 56.6 kHz against 188.2 kHz
     - offset, codes and trim rows; the planted fault of the damping cell's
       mode lines (design notes, section 4)

Two remarks came without a fault. The off output switch XS1 leaks 17.7 nA at
50 kHz, ff and 85 C, which raises the cell's output conductance by 4% there and
by less than 0.02% at tt and ss. The XW drain junction leaks 4.9 pA, more than
the plan's 1 pA for the channel alone. The reviewer did not simulate the
extracted cell, draw mismatch (so the differential part of the switch charge
is not measured), run the fs and sf corners, or run the mode change at ff.
The extracted cell's mode change at every corner is the mode_change row. The
review predates the longer series switches of section 5.1, and the rows
cmfb_vocm_50k and mode_change hold the cell as it now stands.

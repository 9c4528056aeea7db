=============
mellowpass CI
=============

1 Run time
==========

CI runs .ci/run, which installs the Python packages and calls ``make test``:
the unit tests, the check that the capacitor netlists equal what their script
writes, the layouts of gm_cell, the two capacitor arrays and the bias block
built from their scripts and extracted for the filter's benches (``make
simulated``), ``signoff run`` on signoff/gm_cell.toml, signoff/bias.toml,
signoff/cap_v1.toml and signoff/cap_v2.toml, then ``signoff run
signoff/mellowpass.toml`` whole, in both bandwidth modes, and the yield
report. Every row runs at every corner point that it names, with every
mismatch sample and all 200 yield draws of the 200 kHz mode. Every filter
bench and every block run of the model simulates gm_cell, the bias block and
both arrays extracted (capacitance only) with their shorted dummies left out.
The sizing flow's reproduction check runs in ``make release`` (section 5). The
50 kHz mode's 20 trim mismatch samples and 200 yield draws, the 200 yield
draws of each mode with the process drawn uniformly between the corners, the
500 offset samples of the offset rows' points and the mode change on mismatch
samples run outside CI, by ``make mismatch50k``, ``make yield-box``, ``make
offset500`` and ``make mode-mismatch`` (datasheet, sections 4 and 5).

The run recorded here is a fresh clone of commit 039bfbd with an empty HOME
and CI=true, on 2026-12-26, on the 8-core machine (AMD EPYC, 8 cores, 24 GB)
with nothing else running. It was green: .ci/run exited 0, the unit tests
took 13.2 s (453 passed), the gm_cell, bias, cap_v1 and cap_v2
configurations ended SIGNOFF PASS, the filter's configuration met all 52 rows
of both modes, caught its four planted circuit faults and ended SIGNOFF PASS,
and the yield report printed 200 of 200 draws trimmed in the 200 kHz mode.
.ci/run printed a wall time of 1845 s (30.8 minutes) and, from the shell's
``times``, 208.4 minutes of user time and 9.9 of system time for the
processes it waited for, 218.3 core-minutes in all. That is under CI's cap
of 220 core-minutes, but over its aim of 30 minutes and 200 core-minutes on
8 cores, and runs of one netlist have differed by 9% in core time on this
machine (section 1.2). A 2-core machine has not run CI. The filter's
configuration is a pool of single-threaded runs, so on 2 cores the wall time
would be about the core time over two, 109 minutes, against CI's two hours.
This assumes a machine as fast per core as this one and is an estimate, not
a measurement.

The first clean-clone run with the drawn blocks, of commit 4408d64 on the
same day and machine, was green with the same rows met, but took 2256 s
(37.6 minutes) and 268.6 core-minutes (257.1 minutes of user time and 11.5
of system time), over the cap. Commit f7b6736 then left the shorted dummies
of the four drawn cells out of the filter's netlists, and 039bfbd changed
the model's capacitor deck, which costs nothing more (design notes, 1.22).
Every figure of the corner rows of 039bfbd's values.csv is within 0.013% of
4408d64's. The mismatch rows and the offset rows drew other samples,
because each device draws its mismatch in netlist order and the dummies no
longer draw, and the model rows moved with the model's change.

A second clean-clone run of the same netlists, of commit 0496bec, which
changes only documents and the plotting script's titles, was started on the
same machine about an hour later with nothing else running. It was green
with the same verdicts and a values.csv equal to 039bfbd's line for line,
and took 1562 s (26.0 minutes) and 183.9 core-minutes (175.0 minutes of user
time and 8.9 of system time), inside the aims, or about 92 minutes on 2 cores
by the same estimate. Its benches ran at about the
speed of the 67458cd run's (trim 63.9 s a run against 65.3 s), and 16% faster
than the same netlists an hour before. The machine's speed from one run to
the next thus moves CI's cost by more than the drawn blocks do.

The last clean-clone run, of commit 1fdcb15 (the review's mend of the
capacitor netlists' .ends names and of three helpers, with no change in
behaviour), was started about half an hour after that of 0496bec on the same
machine with nothing else running. It was green, with the same verdicts and a
values.csv equal to 039bfbd's line for line, but took 1890 s (31.5 minutes)
and 225.3 core-minutes (215.4 minutes of user time and 9.9 of system time),
over the cap of 220 and over the aims. Three runs of the same netlists thus
took 218.3, 183.9 and 225.3 core-minutes, so CI does not hold the cap
reliably on this machine, and on 2 cores the last run would take about 113
minutes by the estimate above, near CI's two hours.

The core time of each bench of these runs and of the run of commit
67458cd, the last clean-clone run whose benches took the schematics of the
bias block and the capacitors, is listed in the following table, from
``python3 doc/bench_times.py`` on the output folder of each run. The four
block configurations took 71 (gm_cell), 14 (bias), 19 (cap_v1) and 21
(cap_v2) core-seconds by the same spans in the run of 039bfbd. The rows
named after the four cells in the run of 039bfbd (5 runs each, under 1 s in
all) check the project's netlists of the cells against their schematics.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 13 13 13 8 20

   * - Bench
     - Runs
     - 67458cd, core-s (s a run)
     - 4408d64, core-s (s a run)
     - 039bfbd, core-s (s a run)
     - 0496bec, core-s (s a run)
     - 0496bec over 67458cd, a run
     - What a run is
   * - trim
     - 32
     - 2090 (65.3)
     - 3312 (103.5)
     - 2633 (82.3)
     - 2046 (63.9)
     - 0.98
     - seven ngspice runs: the reference tone, five or six target tones, one AC run
   * - function
     - 28
     - 2061 (73.6)
     - 2977 (106.3)
     - 2382 (85.1)
     - 2015 (72.0)
     - 0.98
     - the code search, then 160 us of two tones at a 20 ns step
   * - codes
     - 68
     - 1210 (17.8)
     - 1625 (23.9)
     - 1370 (20.1)
     - 1236 (18.2)
     - 1.02
     - 32 AC runs
   * - offset
     - 600
     - 1221 (2.0)
     - 1573 (2.6)
     - 1241 (2.1)
     - 1131 (1.9)
     - 0.95
     - one operating point
   * - yield
     - 200
     - 950 (4.7)
     - 1404 (7.0)
     - 1238 (6.2)
     - 1055 (5.3)
     - 1.13
     - two block decks, the cells' and the arrays'
   * - thd
     - 24
     - 961 (40.0)
     - 1477 (61.6)
     - 1093 (45.5)
     - 938 (39.1)
     - 0.98
     - the code search, then 550 us of the tone at a 100 ns step
   * - cmfb
     - 44
     - 605 (13.8)
     - 931 (21.2)
     - 799 (18.2)
     - 628 (14.3)
     - 1.04
     - loop gain, AC
   * - mode
     - 12
     - 643 (53.6)
     - 782 (65.2)
     - 649 (54.1)
     - 566 (47.2)
     - 0.88
     - two code searches, then 450 us at a 100 ns step
   * - startup
     - 24
     - 400 (16.7)
     - 737 (30.7)
     - 535 (22.3)
     - 419 (17.4)
     - 1.04
     - 220 us at a 100 ns step
   * - model
     - 33
     - 543 (16.5)
     - 639 (19.4)
     - 530 (16.1)
     - 440 (13.3)
     - 0.81
     - block decks and one AC run of the filter
   * - faults
     - 4
     - 356 (89.0)
     - 462 (115.6)
     - 407 (101.9)
     - 347 (86.8)
     - 0.98
     - one bench run on a patched copy
   * - noise
     - 24
     - 160 (6.7)
     - 187 (7.8)
     - 169 (7.0)
     - 151 (6.3)
     - 0.94
     - the code search and one noise run
   * - supply
     - 25
     - 64 (2.6)
     - 80 (3.2)
     - 71 (2.8)
     - 58 (2.3)
     - 0.88
     - an operating point and one AC point
   * - power
     - 3
     - 22 (7.2)
     - 31 (10.2)
     - 27 (9.0)
     - 18 (6.1)
     - 0.85
     - an operating point
   * - cells
     - 5, 20, 20, 20
     - 9 (1.8)
     - 22 (1.1)
     - 24 (1.2)
     - 19 (0.9)
     -
     - the sign-off command's cell netlists, now of four cells
   * - total
     - 1126, 1141, 1161, 1161
     - 11295
     - 16239
     - 13172
     - 11069
     - 0.98
     -

Three causes add up in the ratios: the drawn blocks, the dummies left out,
and the speed of the machine, which differed from run to run. They were
parted as follows.

- **What the blocks add to each deck.** The extracted cap_v1 holds 142 unit
  MIMs, 62 switches, 54 dummy MIMs and 587 wiring capacitors, cap_v2 264 unit
  MIMs, 124 switches, 78 dummy MIMs and 1345 wiring capacitors, and the bias
  block 19 MOS devices (4 of them dummies) and 51 wiring capacitors. The
  schematic arrays they replace switched each bit with one switch a side and
  had no wiring capacitance, and the schematic bias block had no dummies. The
  startup deck at tt, -20 C and 1.62 V grew from 4495 to 4671 equations and
  from 28 195 to 33 149 matrix entries (ngspice's ``rusage all`` on that
  deck of the run of 4408d64 and of the same point run from commit c2d5755).
- **Instructions, which do not depend on the machine's load.** valgrind's
  callgrind counted the instructions of that deck cut to 20 us and to 120 us
  of transient. Reading the set-up as the first count less a fifth of the
  difference, the set-up (reading the deck and expanding the subcircuits)
  grew from 29.0 to 31.4 billion instructions (8%) with the drawn blocks,
  and each 100 us of transient from 18.1 to 21.1 billion (17%). The same deck
  with the arrays' wiring capacitors taken out counted 18.3 billion a 100 us,
  and with the schematic arrays (one switch a unit, no wiring) also 18.3
  billion. So the switches of one unit each cost about 1% and the arrays'
  1932 wiring capacitors, each loaded at every Newton iteration, the rest. Of
  these, 952 couple two bottom-plate nets: each unit's met2 track runs under
  the met3 bottom plates of the units below it in its column, and the
  sign-off command's extraction keeps every coupling (its Magic script sets
  ``ext2spice cthresh 0``). The deck without the shorted dummies of the four
  cells counted 26.8 billion for its set-up (15% less) and 19.0 billion a
  100 us (10% less), because each dummy MOS is a kit subcircuit expanded with
  its own parameters and evaluated at every iteration.
- **The same runs under the same load.** ``signoff sim
  signoff/mellowpass.toml trim --corner tt -j 8`` (24 runs) took 75.3 s a run
  on commit c2d5755 and 96.3 s a run on 4408d64, one after the other on this
  machine: 28% more for the drawn blocks. The c2d5755 runs took 15% longer
  than the same design's trim runs in the CI run of 67458cd (65.3 s a run),
  so this machine ran about 15% slower on this day than on that one.

The dummies' share of the 19% between the runs of 4408d64 and 039bfbd was
not parted from the machine's speed in each run. By instruction count, the
startup deck of 039bfbd's netlists needs 8% less set-up and 5% more
transient than that of c2d5755, whose extracted gm_cell kept its dummies,
while the run of 039bfbd took 17% more core time than that of 67458cd and
the run of 0496bec 2% less. The rest is the machine's speed from run to run. The bias block's share was not
measured on its own. Its 19 devices and 51 capacitors are under 3% of what
the arrays add.

1.1 What is not yet done about the cost
---------------------------------------

The three runs of the final netlists took 218.3, 183.9 and 225.3
core-minutes, and the last is over the cap, so the cap does not hold
reliably. The following savings were measured or estimated and not yet made.

- The arrays' coupling capacitors, 952 of them between bottom-plate nets, are
  the largest part of what the drawn blocks add. Drawing the bottom-plate
  tracks in met1 under a met2 VSS shield would turn each track's couplings to
  the plates above it into one capacitor to VSS, and a switch beside each
  unit would leave no track under another unit at all. Either changes every
  unit's bottom-plate wiring, so the trim range and step would be measured
  again (design notes, 1.21). The saving is at most the 15% of every
  transient that the arrays' capacitors cost by instruction count.
- The trim bench starts seven ngspice runs a trim point, each of which reads
  the kit and expands the filter again (about 3 s a run in the run of
  4408d64, from the AC run's deck and log times). One ngspice session a trim
  point, driven through a pipe, would save about 15 to 18 s of each trim
  point, about 8 to 10 core-minutes in all.
- Coarser time steps were not taken: the function bench's figure moved by
  0.28 dB with a 40 ns step (section 2).

1.2 Earlier runs
----------------

The run of commit 0eb2b6a was a fresh clone with an empty HOME
and CI=true, on 2026-12-26, on the 8-core machine (AMD EPYC, 8 cores, 24 GB)
with nothing else running. .ci/run printed a wall time of 1451 s (24.2
minutes) and, from the shell's ``times``, 163.7 minutes of user time and 9.9
of system time for the processes it waited for, 173.6 core-minutes in all,
against CI's budget of 30 minutes of wall time and 200 core-minutes on 8
cores. The unit tests took 13.0 s (383 passed). The gm_cell configuration
ended SIGNOFF PASS. The filter's configuration met all 52 rows of both
modes, caught its four planted circuit faults, and ended SIGNOFF PASS, and
the yield report printed 200 of 200 draws trimmed in the 200 kHz mode. Both
configurations' values.csv equal those of the run of 67458cd line for line.

Three clean-clone runs before it ran the sizing flow's
reproduction check inside ``make test``. All three were green and gave the
same values.csv. They are listed in the following table, with core time from
the shell's ``times``.

========== ============================================= ========= ============
Commit     Change against the commit before              Wall time Core-minutes
========== ============================================= ========= ============
67458cd    the cost changes described below              1654 s    194.0
64e329d    documents, comments, the plotting script      1541 s    183.2
f9e9de9    a tidy-up of the flow's writer, the layout    1698 s    200.3
           script and the flow tests, with the same
           netlists and drawing
========== ============================================= ========= ============

The flow's run took 71 to 85 s on eight workers in them, about 6 core-minutes
(6.0 minutes of user time and 0.3 of system time alone). Runs of one netlist
differed by 9% in core time, so the check left CI for ``make release`` after
the third run crossed the budget.

The first clean-clone run of the design before the drawn blocks, of commit e0bf543 on the same day,
was green but took 1672 s and 205.0 core-minutes (193.9 minutes of user time
and 11.1 of system time), over the budget. Against the run of commit 6f4e694
its transient benches took 17 to 32% longer a run. The same THD run (tt,
-20 C, 1.62 V) took 31.8 s at 6f4e694 and 41.3 s at e0bf543 with the same
5516 time points and 11064 against 11074 iterations. Its circuit grew from
4677 to 5135 equations, and its device load time from 14.1 to 18.6 s,
because the extracted gm_cell had grown from 165 to 187 MOS devices: the
doubled CMFB, the new switches drawn in more fingers, and dummies at the ends
of the switch rows. Commit 67458cd draws the switch rows without dummies (the
switches are not matched devices), XS, XU and XK in one finger each and the
sensing devices in one finger each, which brings the extracted cell back to
165 MOS devices (4495 equations, 35.1 s for the same THD run). It also ends
the startup bench's record at the row's 200 us and the 20 us in which the
final value is taken (220 us in place of 400 us), as the mode bench's windows
already were. Every startup figure at tt moved by less than 0.02 us.

The core time of each bench of the two runs of that design and of the run of
commit 6f4e694 is listed in the following table, from ``python3
doc/bench_times.py`` on the output folder of each run. The new bench (supply)
and the new rows' runs (function, power) are included.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 14 36

   * - Bench
     - Runs
     - 6f4e694, s a run
     - e0bf543, s a run
     - 67458cd, core-s (s a run)
     - Note
   * - trim
     - 32
     - 68.7
     - 73.7
     - 2090 (65.3)
     -
   * - function
     - 27, 28
     - 74.7
     - 87.3
     - 2061 (73.6)
     - one run more, BW50 open
   * - offset
     - 600
     - 2.0
     - 1.9
     - 1221 (2.0)
     -
   * - codes
     - 68
     - 15.7
     - 15.3
     - 1210 (17.8)
     -
   * - thd
     - 24
     - 39.7
     - 50.4
     - 961 (40.0)
     -
   * - yield
     - 200
     - 4.5
     - 5.2
     - 950 (4.7)
     -
   * - mode
     - 12
     - 41.8
     - 55.1
     - 643 (53.6)
     - two code searches and 450 us of transient
   * - cmfb
     - 44
     - 15.8
     - 16.8
     - 605 (13.8)
     -
   * - model
     - 33
     - 14.3
     - 13.1
     - 543 (16.5)
     -
   * - startup
     - 24
     - 28.0
     - 30.4
     - 400 (16.7)
     - 220 us of record in place of 400 us
   * - faults
     - 4
     - 82.2
     - 75.0
     - 356 (89.0)
     -
   * - noise
     - 24
     - 6.1
     - 6.8
     - 160 (6.7)
     -
   * - supply
     - 25
     -
     - 2.3
     - 64 (2.6)
     - new bench, an operating point and one AC point
   * - power
     - 2, 3
     - 6.5
     - 7.9
     - 22 (7.2)
     - one run more, BW50 open
   * - cells
     - 5
     - 1.5
     - 1.5
     - 9 (1.8)
     - the sign-off command's cell netlists
   * - total
     - 1099, 1126
     - 11134 core-s
     - 12364 core-s
     - 11295 core-s
     -

The filter's configuration took 188 core-minutes by these spans, the sizing
flow about 6 (its own 6.0 minutes of user time and 0.3 of system time in a
run of ``make size``), and the unit tests, the layout and the gm_cell
configuration the rest.

By the estimate of section 1, on 2 cores the wall time of those runs would
have been 174 to 200 core-minutes over two, 87 to 100 minutes, against CI's
two hours.

The run of commit 6f4e694, a fresh clone with an empty HOME and CI=true on
2026-12-26 with nothing else running, printed a wall time of 1507 s (25.1
minutes) and, from the shell's ``times``, 173.8 minutes of user time and 10.0
of system time, 184 core-minutes in all. The unit tests took 10.5 s (368
passed). Both configurations ended SIGNOFF PASS, the filter's with all 46 rows
of that commit met in 1342 s and its four planted circuit faults caught in
140 s, and the yield report printed 200 of 200 draws trimmed in the 200 kHz
mode. The largest process of the run held 503 952 kB, 0.52 GB (GNU time's
maximum resident size of .ci/run). A second clean-clone run, of commit
143f466, which changed only documents and comments, took 1461 s (24.4
minutes) and 178.9 core-minutes (168.8 minutes of user time and 10.1 of
system time), ended SIGNOFF PASS in both configurations and gave the same
values.csv line for line.

The run before the bench changes of section 2, a fresh clone of commit
643d6a3 on the same machine and day with an empty HOME and nothing else
running, took 3182 s (53.0 minutes) and 389.9 core-minutes (377.4 minutes of
user time and 12.4 of system time, from GNU time of .ci/run, because that
commit's .ci/run prints no core time). Its largest process held 1 836 612 kB,
1.88 GB. It met every row, ended SIGNOFF PASS in both configurations and gave
the same values.csv, line for line, as a second clean-clone run of that
commit on the same day.

The core time of each bench of the runs of 643d6a3 and 6f4e694 is listed in
the following table, from ``python3 doc/bench_times.py`` on the output folder
of each run. A process's time is the
span from the birth of its log to the log's last change, so the queue time of
the sign-off command is left out. Each ngspice run is one thread, so the spans
add up to core time, and their sum is within 2% of the core time that the
shell or GNU time gave. The faults row holds the four planted-fault runs, each
of which runs its bench on a patched copy.

.. list-table::
   :header-rows: 1
   :widths: 11 8 12 10 12 10 37

   * - Bench
     - Runs
     - Before, core-s
     - Before, s a run
     - Now, core-s
     - Now, s a run
     - A run now
   * - trim
     - 32
     - 4926
     - 153.9
     - 2198
     - 68.7
     - the tester: the reference tone once, five or six target tones
       alone, one AC run
   * - function
     - 27
     - 2965
     - 109.8
     - 2017
     - 74.7
     - the code search, then 160 us of two tones at a 20 ns step
   * - offset
     - 600
     - 4071
     - 6.8
     - 1174
     - 2.0
     - one operating point from node sets
   * - codes
     - 68
     - 3068
     - 45.1
     - 1065
     - 15.7
     - 32 AC runs from node sets
   * - thd
     - 24
     - 2588
     - 107.8
     - 954
     - 39.7
     - the code search, then 550 us of the tone at a 100 ns step
   * - yield
     - 200
     - 1337
     - 6.7
     - 890
     - 4.5
     - two block decks, the cells' from node sets
   * - cmfb
     - 44
     - 608
     - 13.8
     - 694
     - 15.8
     - unchanged
   * - startup
     - 24
     - 764
     - 31.8
     - 673
     - 28.0
     - unchanged
   * - mode
     - 12
     - 1367
     - 113.9
     - 502
     - 41.8
     - two code searches, then 450 us at a 100 ns step
   * - model
     - 33
     - 387
     - 11.7
     - 470
     - 14.3
     - block decks at two points, the cells' from node sets, and one AC
       run of the filter
   * - faults
     - 4
     - 493
     - 123.3
     - 329
     - 82.2
     - one bench run on a patched copy
   * - noise
     - 24
     - 1147
     - 47.8
     - 147
     - 6.1
     - the code search and one noise run, from node sets
   * - power
     - 2
     - 16
     - 8.1
     - 13
     - 6.5
     - unchanged
   * - cells
     - 5
     - 8
     - 1.5
     - 8
     - 1.5
     - the sign-off command's cell netlists
   * - total
     - 1099
     - 23745
     -
     - 11134
     -
     -

The benches that did not change (cmfb, startup, power) and the model bench
took 12 to 22% more or less a run than before, which is the spread between
runs that share the machine with seven others. The runs took about as long in
CI as alone (function 74.7 s a run against 73.6 s, trim 68.7 s against
63.5 s in that commit's run of ``make memory``). At 67458cd they took 73.6 s
and 65.3 s a run in CI against 59.8 s and 56.3 s alone (section 4), so a
run sharing the machine with seven others now takes about 16 to 23% longer.

On 2 cores the run of 6f4e694 would have taken about 95 minutes by the same
estimate as in section 1, and the run of 643d6a3 about 3 hours 20 minutes.

2 What each bench runs
======================

- The code search (benches/code_search.sp, included by nearest_code.sp in
  the function, thd and noise benches, and twice by the mode bench) sets the
  trim code on the trim sources' DC values, which an AC run uses without a
  reset. The cutoff falls with the code, so five AC runs bisect to the last
  code at or above the target, and that code and its neighbours are
  measured again to keep the nearest: at most eight AC runs in place of 32,
  and no reset inside the loop. After the search, one ``alterparam code``
  and one ``reset`` set the code for the transient, whose trim sources are
  PWL sources built when the deck is read, and return the bench from the
  search's 27 C to its own temperature.
- The codes bench sets each of the 32 codes on the trim sources' DC values,
  without alterparam or reset, and still measures every code, so a missed or
  reversed code fails its step and reach rows.
- The decks whose analyses are operating points, AC and noise runs only
  (codes, offset, noise) start Newton's method from node sets on the
  outputs, the first integrator, the CMFB lines and the bias lines, with
  tighter tolerances (benches/dc_start.sp, and design notes, 1.16). The block
  decks of the model and yield benches do the same for their four cells.
  The decks with a transient keep ngspice's own starting point.
- The production trim routine measures the reference tone's gain once a trim
  point, on one period, and runs the target tone alone at each step, over
  20 us of settling and four periods, with the code held from the operating
  point (design notes, 1.15).
- The offset bench reads the offset from the operating point and says so in
  its output. Where the operating point fails, ngspice runs a transient in
  its place, and the post step fails the run on that note.
- The mode bench's windows are the row's 200 us after each edge and the
  20 us in which the final value is taken, with the trim code of the
  200 kHz mode held from the start.
- The THD tone runs at a 100 ns step. Against the 50 ns step, THD moved by at
  most 0.001 dB at the eight tt points of both modes (``signoff sim`` of the
  thd bench at tt, 2026-12-26). The function bench keeps its 20 ns step: a
  40 ns step moved its figure by 0.28 dB at tt (``signoff sim`` of the
  function bench at tt, 2026-12-26), because the 2 MHz tone then has 12.5
  points a period.

3 Figures against the run before the change
===========================================

``python3 doc/compare_runs.py`` compared the chosen codes and every figure
of spec/values.csv of the two runs of section 1.

The two runs chose the same code in 357 of the 359 codes that their run logs
print (one a run in the function, thd, noise, trim, model and yield benches,
the trim bench with its mismatch samples and the yield bench with its 200
draws, and two a run in the mode bench). The other two are the trim bench's
runs at ff in the 50 kHz mode, at 27 C and 1.62 V and 1.98 V, which both trim
at 1.8 V and kept code 27 before and code 28 now. Their searched gains at
codes 27 and 28 were -2.959 dB and -3.082 dB before, 51 and 72 mdB from -3.01
dB, and are -2.946 dB and -3.070 dB now, 64 and 60 mdB from it. The target
lies within 4 mdB of the midpoint between the two codes, and the 12 to 13 mdB
by which the two-tone records read the ratio low there (design notes, 1.15)
decided it. By AC at 1.8 V and 27 C, code 27 gives +0.88% and code 28 -0.53%
(``signoff sim`` of the codes bench at ff, 1.8 V and 27 C, 2026-12-26), so
code 28 is the nearer. Their cutoff errors moved from +0.24% and +1.27% to
-1.20% and -0.13%, and the 50 kHz mode's trimmed cutoff nearest its limit over
the corners is now -1.20% (ff, 1.62 V) in place of +1.27%.

Of the 2012 figures of spec/values.csv, 633 are equal to the last printed
digit and none is in one run only. The rows whose figures moved are listed
in the following table with the largest move and its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Rows
     - Largest move
     - Cause
   * - trim_cutoff_50k (2 of 6 figures)
     - +0.24% to -1.20% (ff, 1.62 V)
     - the code of the ff trim above
   * - mode_change (7 of 19 figures)
     - 0.122 us to 0.413 us (ss, 85 C, 1.98 V, after BW50 falls); the
       largest figure 0.512 us before, 0.588 us now, against 200 us
     - the windows after each edge, 220 us in place of 400 us, and the
       200 kHz code held from the start in place of being loaded at 12 us;
       the settling is timed against the final value of the window's last
       20 us
   * - offset and offset_extremes, both modes (12 figures)
     - 6e-6 mV on a sigma of 2.4 mV
     - the offset read from the operating point in place of the end of a
       transient
   * - trim_step, trim_reach_top, passband_shape and their mismatch and
       50 kHz rows (codes bench)
     - 0.0022 percentage points of step, 0.032 kHz of reach (327.791 kHz to
       327.823 kHz at ff), 0.12 mdB of shape
     - operating points from node sets at tight tolerances (design notes,
       1.16), now within a few nV of gmin stepping's
   * - noise and noise_stretch, both modes
     - 0.0019 uVrms of 51 uVrms
     - as for the codes bench
   * - model_agreement, both modes
     - 0.0003 percentage points
     - the block decks' operating points, as for the codes bench
   * - thd and thd_stretch, both modes
     - 0.0009 dB
     - the 100 ns time step

Every figure of function, function_typical, passband_gain, startup, power,
every cmfb row, model_trim_step, trim_yield, trim_reach_bottom, the other ten
trim_cutoff figures and all 20 trim_cutoff_mismatch figures, in both modes
where the row has two, is equal to the last printed digit.

4 Memory
========

``make memory`` ran each bench once at tt, 1.8 V and 27 C, in both modes and
with two mismatch samples where the bench has them, one run after the other
under GNU time, on 2026-12-26 at commit 67458cd with nothing else running.
GNU time gives the largest resident size of any process of the run, an ngspice
in every bench. The runs, their time each (from the logs, as in section 1)
and their largest process are listed in the following table. The function and
power benches have one run more than before, with the BW50 pin open.

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 25

   * - Bench
     - Runs
     - Time each (s)
     - Largest process (kB)
   * - function
     - 5
     - 59.8
     - 472 884
   * - thd
     - 4
     - 35.5
     - 472 560
   * - noise
     - 4
     - 5.0
     - 472 568
   * - codes
     - 4
     - 10.6
     - 474 560
   * - mode
     - 3
     - 36.8
     - 473 332
   * - offset
     - 4
     - 1.6
     - 471 692
   * - power
     - 5
     - 6.3
     - 472 232
   * - startup
     - 4
     - 14.8
     - 472 176
   * - cmfb
     - 4
     - 13.0
     - 468 864
   * - trim
     - 4
     - 56.3
     - 472 196
   * - model
     - 4
     - 10.0
     - 471 772
   * - yield
     - 2
     - 4.3
     - 329 408

GNU time's kB are 1024 bytes, so no process of any bench held more than 474
560 kB, 0.49 GB. A codes deck with its analyses taken out held 498 128 kB at
commit 6f4e694, so nearly all of it is the netlist with the kit's model cards,
read once a run. At 6f4e694 the largest process of any bench held 503 420 kB
and the largest of that commit's whole CI run 503 952 kB (section 1.1). Before
the bench changes of section 2, with 32 ``alterparam`` and ``reset`` pairs in
each code search, a function or thd run held about 1.8 GB, and the largest
process of the run of 643d6a3 held 1 836 612 kB, 1.88 GB. Eight runs at once
now hold about 4 GB of the machine's 24 GB.

5 Reproduction of the sizing flow
=================================

``make size-check`` runs the sizing flow again with the options of
``make size`` and fails when cells/ota.spice, cells/cmfb.spice or the ota
sizing report differs from what is committed (``git diff --exit-code``).
``make release`` runs it before ``make test``. It passed on 2026-12-26 in the
working tree at commits 67458cd (62 s on eight workers) and f9e9de9, and in
the clean-clone CI runs of 67458cd, 64e329d and f9e9de9 (71 to 85 s), and the
flow's sizes, cells and report are those of its last run. Its cost, about
6 core-minutes, does not fit CI's budget reliably (section 1).

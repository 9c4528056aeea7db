=============
mellowpass CI
=============

1 Run time
==========

CI runs .ci/run, which installs the Python packages and calls ``make test``:
the unit tests, the check that the capacitor netlists equal what their script
writes, the layout of gm_cell built from its script,
``signoff run signoff/gm_cell.toml`` and ``signoff run signoff/mellowpass.toml``
whole, in both bandwidth modes. Two runs of .ci/run in fresh clones with an
empty HOME, on an 8-core machine with nothing else running, on 2026-12-25, gave the same figures in every row
(their values.csv files are equal line for line). The first, on the commit
that lengthened the series switches, took 3505 s of wall time; the second, on
the commit that added the documents of both modes and changed only documents,
curves and the pending list, took 3334 s (56 minutes). In the second, the unit
tests took 11 s (340 passed), the gm_cell configuration ended SIGNOFF PASS,
and the filter's configuration met all 46 rows of both modes in 2997 s,
caught its four planted circuit faults, and ended SIGNOFF PASS. The yield
report printed 200 of 200 draws trimmed in the 200 kHz mode and no miss.

The issue on the second mode aims CI at 30 minutes on 8 cores and moves the
50 kHz trim mismatch samples and yield out of CI if CI passes 40 minutes. Both
run outside CI, by ``make mismatch50k``, and their results are in the
datasheet, section 5. The benches of the 50 kHz mode scale their time steps
and windows with the mode, and the mode bench changes the mode both ways in
one deck; every other bench runs once a mode, because the sign-off command
runs each point of a row as a deck of its own. With all of that, the
filter's configuration alone takes about 55 minutes, above the aim,
because every row of the specification now runs at its corners in two modes.

The trim bench takes the largest share, because every sample runs five
transient searches and one AC check on the extracted cell. Its tone
transients use a 50 ns step in the 200 kHz mode and 200 ns in the 50 kHz mode,
with the window four times as long, so both modes take the same number of
points. The 50 ns step moved the searched gains by at most 3 mdB against a
25 ns step at tt and 1.62 V and chose the same code. The 200 yield draws take
about 25 core-minutes (two block decks of about 10 s each per draw).

2 Memory
========

The machine has 24 GB and no swap. A function run holds about 1.8 GB and a
thd run about the same, so the eight workers of one sign-off run stay near
15 GB, but a second sign-off run started beside it (a crossings run) ran the
machine out of memory and the kernel ended two function runs of each. The
configurations outside CI therefore start only after CI, one at a time. The
mode bench's code search once grew to 3.2 GB a run (design notes, 1.14) and
now stays near 0.5 GB.

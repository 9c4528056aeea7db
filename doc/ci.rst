=============
mellowpass CI
=============

1 Run time
==========

CI runs .ci/run, which installs the Python packages and calls ``make test``:
the unit tests, the check that the capacitor netlists equal what their script
writes, the layout of gm_cell built from its script,
``signoff run signoff/gm_cell.toml`` and ``signoff run signoff/mellowpass.toml``
whole. One run of .ci/run in a fresh clone with an empty HOME, on an 8-core
machine with nothing else running, took 1309 s of wall time. The unit tests
took 4 s (224 passed). The gm_cell configuration ended SIGNOFF PASS. The
filter's configuration met all 26 rows in 1215 s, caught its two planted
circuit faults in 80 s, and ended SIGNOFF OPEN because the third planted
fault (uncrossed_damping) is a listed miss on signoff/pending. The yield
report printed 200 of 200 draws trimmed and no miss.

An earlier run of the same benches, without the listed miss and with other
simulations sharing the machine, took 1733 s.

The trim bench takes the largest share, because every sample runs five
transient searches and one AC check on the extracted cell. Its tone
transients use a 50 ns step, which moved the searched gains by at most 3 mdB
against a 25 ns step at tt and 1.62 V and chose the same code. The 200 yield
draws take about 25 core-minutes (two block decks of about 10 s each per
draw), and the 15 model bench runs about 10 core-minutes.

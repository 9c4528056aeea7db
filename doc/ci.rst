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
machine, took 1692 s of wall time, of which ``make test`` took 1690 s. The
unit tests took 6 s (168 passed). The gm_cell configuration ended SIGNOFF PASS
and the filter's configuration SIGNOFF OPEN with the model row as its only
open item, whose 24 rows took 1672 s.

The trim bench takes the largest share, because every sample runs five
transient searches and one AC check on the extracted cell. Its tone
transients use a 50 ns step, which moved the searched gains by at most 3 mdB
against a 25 ns step at tt and 1.62 V and chose the same code.

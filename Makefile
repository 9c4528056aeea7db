# -----------------------------------------------------------------------------
# Makefile
# Build, sizing, tests and sign-off of mellowpass
# -----------------------------------------------------------------------------
PYTHON  ?= python3
WORKERS ?= 8

.PHONY: setup build test unit signoff size plots clean layout layout-figure headroom crossings

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# ---- netlists typed out by script ------------------------------------------------
# The committed capacitor netlists must be exactly what the script writes.
build:
	$(PYTHON) cells/capacitors.py
	git diff --exit-code -- cells/trimcap.spice cells/fixcap1.spice cells/fixcap2.spice

# ---- checks ------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/gm_cell.toml
	signoff run signoff/mellowpass.toml

# ---- layout ------------------------------------------------------------------------
# The GDS is built, never committed.
layout:
	$(PYTHON) layout/gm_cell.py build/gds/gm_cell.gds

layout-figure: layout
	$(PYTHON) doc/gm_cell_layout.py

test: unit signoff

# ---- design flows ------------------------------------------------------------------
# The 0.05 uS go budget cannot hold in this topology (see doc/failures.rst).
# With LVT loads the 1.5 mV offset budget cannot hold together with the VCMFB
# pole floor and the headroom at ss (ota sizing report, section 11). The flow
# writes cells/ota.spice.
size:
	$(PYTHON) -m flow.size --workers $(WORKERS) --go-max 0.4 --offset-max 1.95

clean:
	rm -rf build

# ---- runs outside CI ---------------------------------------------------------------
# Their results are recorded in doc/crossings.rst.
headroom:
	signoff run offline/headroom.toml -v

crossings: build
	signoff run offline/crossings.toml -v

plots:
	signoff sim signoff/mellowpass.toml codes --corner tt --at vdd=1.8 --at temp=27
	signoff sim signoff/mellowpass.toml noise --corner tt --at vdd=1.8 --at temp=27
	$(PYTHON) doc/plots.py

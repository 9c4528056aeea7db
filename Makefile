# -----------------------------------------------------------------------------
# Makefile
# Build, sizing, tests and sign-off of mellowpass
# -----------------------------------------------------------------------------
PYTHON  ?= python3
WORKERS ?= 8

.PHONY: setup build test release unit signoff size size-check plots plot-runs plot-noise plot-cmfb clean layout simulated layout-figure headroom crossings yield mismatch50k yield-box offset500 mode-mismatch memory

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# ---- netlists typed out by script ------------------------------------------------
# The committed capacitor netlists must be exactly what the script writes.
build:
	$(PYTHON) cells/capacitors.py
	git diff --exit-code -- cells/cap_v1.spice cells/cap_v2.spice

# ---- checks ------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# The yield report lists every missed draw of the run, and runs even when the
# sign-off fails, so that a failed yield row shows its misses.
signoff: build simulated
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/gm_cell.toml
	signoff run signoff/bias.toml
	signoff run signoff/cap_v1.toml
	signoff run signoff/cap_v2.toml
	status=0; signoff run signoff/mellowpass.toml || status=$$?; \
	$(PYTHON) -m mellowpass.trimyield --report build/signoff/mellowpass/spec/yield || status=1; \
	exit $$status

# ---- layout ------------------------------------------------------------------------
# The GDS is built, never committed.
layout:
	$(PYTHON) layout/gm_cell.py build/gds/gm_cell.gds
	$(PYTHON) layout/cap_array.py cap_v1 build/gds/cap_v1.gds
	$(PYTHON) layout/cap_array.py cap_v2 build/gds/cap_v2.gds
	$(PYTHON) layout/bias.py build/gds/bias.gds

# The filter's benches take each drawn cell's extraction less its shorted
# dummies, which carry no current but cost a model evaluation at every step.
SIMULATED = gm_cell bias cap_v1 cap_v2

simulated: layout
	@for cell in $(SIMULATED); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) layout/simulated.py build/extracted/$$cell.spice build/simulated/$$cell.spice || exit 1; \
	done

layout-figure: layout
	$(PYTHON) doc/layout_figures.py

test: unit signoff

# Every check of CI and the flow's reproduction, which CI's core budget cannot
# hold as well (CI note, section 5).
release: size-check test

# ---- design flows ------------------------------------------------------------------
# The 0.05 uS go budget cannot hold in this topology (design notes, 1.4).
# With LVT loads the 1.5 mV offset budget cannot hold together with the VCMFB
# pole and the headroom at ss (ota sizing report, section 11). The offset
# bounds leave a 500-sample output sigma at most 3.4 mV (datasheet, section 4),
# which needs loads longer than the reference pole allows, so the pole floor is
# 0.62 of the reference's and the CMFB diodes are doubled to hold the loop's
# margin (design notes, 1.18). The flow writes cells/ota.spice and
# cells/cmfb.spice.
SIZE_OPTIONS = --go-max 0.4 --offset-max 1.7 --offset-max-50 1.8 --pole-share 0.62

size:
	$(PYTHON) -m flow.size --workers $(WORKERS) $(SIZE_OPTIONS)

# The flow run again must write exactly the committed cells and report.
size-check:
	$(PYTHON) -m flow.size --workers $(WORKERS) $(SIZE_OPTIONS)
	git diff --exit-code -- cells/ota.spice cells/cmfb.spice flow/size_report.md

clean:
	rm -rf build

# ---- runs outside CI ---------------------------------------------------------------
# Their results are recorded in the crossings and headroom note.
headroom:
	signoff run offline/headroom.toml -v

crossings: build simulated
	signoff run offline/crossings.toml -v

# The trim mismatch samples and the 200 yield draws of the 50 kHz mode, with
# every miss of the draws. Their results are recorded in the datasheet.
mismatch50k: build simulated
	status=0; signoff run offline/mismatch50k.toml -v || status=$$?; \
	$(PYTHON) -m mellowpass.trimyield --report build/signoff/mismatch50k/spec/yield || status=1; \
	exit $$status

# The 200 yield draws of each mode with the process uniform between the
# corners, with every miss. Their results are recorded in the datasheet.
yield-box: build simulated
	status=0; signoff run offline/yield_box.toml -v || status=$$?; \
	$(PYTHON) -m mellowpass.trimyield --report build/signoff/yield_box/spec/yield || status=1; \
	exit $$status

# 500 offset samples at the offset rows' points in both modes, and the mode
# change on the ten fixed-seed samples. Recorded in the datasheet.
offset500: build simulated
	signoff run offline/offset500.toml -v

mode-mismatch: build simulated
	signoff run offline/mode_mismatch.toml -v

# The 200 draws of the trim yield row, on their own.
yield: build simulated
	signoff sim signoff/mellowpass.toml yield --corner tt --samples 200 --out build/yield
	$(PYTHON) -m mellowpass.trimyield --report build/yield/spec/yield

# One run of each bench at tt, 1.8 V and 27 C in both modes, one after the
# other, under GNU time, with two mismatch samples (the fewest the command
# takes), which run the same decks. Its maximum resident size is that of the
# largest process of the run, which is an ngspice. Recorded in the CI note,
# section 4.
MEMORY_BENCHES = function thd noise codes mode offset power startup cmfb trim model yield

memory: build simulated
	rm -rf build/memory && mkdir -p build/memory
	@for bench in $(MEMORY_BENCHES); do \
		/usr/bin/time -o build/memory/$$bench.time -f "$$bench: %M kB, %e s wall, %U s user, %S s sys" \
			signoff sim signoff/mellowpass.toml $$bench --corner tt --at vdd=1.8 --at temp=27 \
			--samples 2 -j 1 --out build/memory/$$bench > build/memory/$$bench.log 2>&1 \
			|| { echo "$$bench failed, see build/memory/$$bench.log"; exit 1; }; \
		cat build/memory/$$bench.time; \
	done

# ---- datasheet curves -----------------------------------------------------------
# Every plot run is one signoff sim with one ngspice, so PLOT_JOBS bounds the
# simulators running at once. The mismatch rows are left out (--samples 0).
# The 50 kHz rows bring their bw50 = 1 point into each run, so the codes, noise,
# cmfb and model runs hold both modes. None is given --at bw50=1, because that
# judges the 200 kHz rows in the 50 kHz mode and the run exits 1.
PLOT_JOBS = 3
PLOT_RUNS = build/plots
THD_VPP   = 0.1 0.2 0.3 0.4 0.5 0.6
TEMPS     = -20 0 27 50 85
VDD_tt    = 1.8
VDD_ss    = 1.62
VDD_ff    = 1.98
PLOT_SIM  = signoff sim signoff/mellowpass.toml -j 1 --samples 0 --at temp=27

plots: simulated
	rm -rf $(PLOT_RUNS)
	$(MAKE) -j $(PLOT_JOBS) --output-sync=target plot-runs
	$(PYTHON) doc/plots.py

plot-runs: $(THD_VPP:%=plot-thd-%) plot-codes-tt plot-codes-ss plot-codes-ff plot-noise plot-cmfb plot-mode \
	$(TEMPS:%=plot-temperature-%)

.PHONY: plot-mode

plot-thd-%:
	$(PLOT_SIM) thd_amplitude --corner tt --at vdd=$(VDD_tt) --at vpp=$* --out $(PLOT_RUNS)/thd_$*

plot-codes-%:
	$(PLOT_SIM) codes --corner $* --at vdd=$(VDD_$*) --out $(PLOT_RUNS)/codes_$*

plot-noise plot-cmfb: plot-%:
	$(PLOT_SIM) $* --corner tt --at vdd=$(VDD_tt) --out $(PLOT_RUNS)/$*

plot-mode:
	$(PLOT_SIM) mode --corner tt --at vdd=$(VDD_tt) --out $(PLOT_RUNS)/mode

# The model bench trims at 27 C and then runs at its own temperature.
plot-temperature-%:
	signoff sim signoff/mellowpass.toml -j 1 --samples 0 model --corner tt --at vdd=$(VDD_tt) \
		--at temp=$* --out $(PLOT_RUNS)/temperature_$*

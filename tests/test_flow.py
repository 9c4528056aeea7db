# -----------------------------------------------------------------------------
# test_flow.py
# Sizing flow checks on synthetic data
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from flow import bench, cell, experiment, firstorder, monomial, report, size, spice, tables

SEED = 7
CENTRE = np.array([300.0, 0.35, 100.0, 10e-6, 15.0, 5.66])


def synthetic(coefficient, exponents, runs=64, noise=0.0):
    coded = experiment.coded_design(len(exponents), runs, SEED)
    x = experiment.decode(coded, CENTRE[:len(exponents)])
    y = coefficient * np.prod(x ** np.asarray(exponents), axis=1)
    if noise:
        y *= np.exp(np.random.default_rng(SEED).normal(0, noise, len(y)))
    return x, y


# ---- monomial fits ---------------------------------------------------------

def test_fit_recovers_exponents():
    exponents = (0.48, -0.41, -0.93, 0.55, 0.12, -1.07)
    x, y = synthetic(3.2e-4, exponents)
    fit = monomial.fit_monomial(x, y)
    assert np.allclose(fit.monomial.exponents, exponents, atol=1e-9)
    assert fit.monomial.coefficient == pytest.approx(3.2e-4, rel=1e-9)
    assert fit.max_error < 1e-9
    assert fit.samples == 64


def test_fit_reports_scatter():
    exponents = (1.0, -0.5, 0.0, 0.5, 0.0, 0.0)
    x, y = synthetic(1.0, exponents, noise=0.01)
    fit = monomial.fit_monomial(x, y)
    assert np.allclose(fit.monomial.exponents, exponents, atol=0.1)
    assert 0.002 < fit.mean_error < 0.02
    assert fit.max_error > fit.mean_error


@pytest.mark.parametrize("damage", ["negative", "nan", "few", "flat"])
def test_fit_refuses_bad_samples(damage):
    x, y = synthetic(1.0, (1.0, 2.0, -1.0))
    if damage == "negative":
        y[3] = -y[3]
    elif damage == "nan":
        y[5] = math.nan
    elif damage == "few":
        x, y = x[:4], y[:4]
    else:
        x[:, 1] = 0.35
    with pytest.raises(monomial.FitError):
        monomial.fit_monomial(x, y)


# ---- geometric program -----------------------------------------------------

def gm_model():
    return monomial.Monomial(1e-3, (0.05, -0.02, -0.8, 0.3, 0.0, 0.0))


def test_solution_stays_in_box():
    lower, upper = CENTRE * 0.9, CENTRE * 1.1
    objective = monomial.Monomial.variable(3, 6)
    gm = gm_model()
    target = float(gm(CENTRE))
    constraints = [monomial.Constraint("Gm", gm, ">=", target),
                   monomial.Constraint("go", monomial.Monomial(1e-9, (0, 0, 0, 1, -0.5, -1)),
                                       "<=", 1.0)]
    solution = monomial.solve(objective, constraints, lower, upper, centre=CENTRE)
    assert solution.status == 0
    assert np.all(solution.x >= lower) and np.all(solution.x <= upper)
    assert gm(solution.x) >= target * (1 - 1e-7)

    # Less R buys back the Gm of less current, so Itail must fall below the centre.
    assert solution.x[3] < CENTRE[3]
    assert solution.objective == pytest.approx(solution.x[3])


def test_solution_reaches_box_edge():
    lower, upper = CENTRE * 0.9, CENTRE * 1.1
    objective = monomial.Monomial.variable(3, 6)
    loose = monomial.Constraint("Gm", gm_model(), ">=", 1e-12)
    solution = monomial.solve(objective, [loose], lower, upper, centre=CENTRE)
    assert solution.x[3] == pytest.approx(lower[3], rel=1e-9)

    # Variables the program does not need stay at the centre.
    assert np.allclose(solution.x[[0, 1, 4, 5]], CENTRE[[0, 1, 4, 5]], rtol=1e-6)


def test_tolerance_keeps_weak_variables_at_centre():
    lower, upper = CENTRE * 0.9, CENTRE * 1.1
    objective = monomial.Monomial.variable(3, 6)
    gm = monomial.Monomial(1e-3, (0.001, 0.0, -0.1, 0.3, -0.001, 0.0))
    constraints = [monomial.Constraint("Gm", gm, ">=", float(gm(CENTRE)))]
    strict = monomial.solve(objective, constraints, lower, upper, centre=CENTRE)
    assert strict.x[0] == pytest.approx(upper[0], rel=1e-5)
    assert strict.x[4] == pytest.approx(lower[4], rel=1e-5)
    loose = monomial.solve(objective, constraints, lower, upper, centre=CENTRE,
                           tolerance=0.002)
    assert loose.x[0] == pytest.approx(CENTRE[0], rel=1e-5)
    assert loose.x[4] == pytest.approx(CENTRE[4], rel=1e-5)
    assert loose.objective <= strict.objective * 1.002 * (1 + 1e-9)
    assert gm(loose.x) >= gm(CENTRE) * (1 - 1e-7)


def test_box_range_of_a_falling_monomial():
    # 2 x^2 / y over x in [1, 3] and y in [2, 4]
    low, high = monomial.box_range(monomial.Monomial(2.0, (2.0, -1.0)), [1.0, 2.0], [3.0, 4.0])
    assert low == pytest.approx(0.5, rel=1e-12)
    assert high == pytest.approx(9.0, rel=1e-12)


def test_infeasible_problem_raises():
    lower, upper = CENTRE * 0.9, CENTRE * 1.1
    objective = monomial.Monomial.variable(3, 6)
    gm = gm_model()
    _, highest = monomial.box_range(gm, lower, upper)
    constraints = [monomial.Constraint("Gm", gm, ">=", highest * 1.05)]
    with pytest.raises(monomial.InfeasibleError, match="Gm"):
        monomial.solve(objective, constraints, lower, upper, centre=CENTRE)


def test_jointly_infeasible_problem_raises():
    lower, upper = CENTRE * 0.9, CENTRE * 1.1
    objective = monomial.Monomial.variable(3, 6)
    current = monomial.Monomial.variable(3, 6)
    constraints = [monomial.Constraint("high", current, ">=", CENTRE[3] * 1.05),
                   monomial.Constraint("low", current * monomial.Monomial.variable(0, 6),
                                       "<=", CENTRE[3] * CENTRE[0] * 0.9)]
    with pytest.raises(monomial.InfeasibleError):
        monomial.solve(objective, constraints, lower, upper)


# ---- experiment ------------------------------------------------------------

def test_experiment_design():
    coded = experiment.coded_design(6, 64, SEED)
    assert coded.shape == (64, 6)
    assert np.all(np.abs(coded) <= 1)
    corners = coded[:32]
    assert np.allclose(corners.T @ corners, 32 * np.eye(6))
    assert np.all(np.prod(corners, axis=1) == 1)
    assert np.sum(np.all(coded == 0, axis=1)) == 1
    assert np.array_equal(coded, experiment.coded_design(6, 64, SEED))
    points = experiment.decode(coded, CENTRE)
    assert np.all(points >= CENTRE * 0.9 - 1e-12) and np.all(points <= CENTRE * 1.1 + 1e-12)


def test_experiment_refuses_too_few_runs():
    with pytest.raises(ValueError):
        experiment.coded_design(6, 32, SEED)


# ---- bins and grid ---------------------------------------------------------

def test_bin_nudge():
    edges = firstorder.LENGTH_EDGES
    assert firstorder.box_in_bin(0.71, edges)
    assert not firstorder.box_in_bin(0.95, edges)
    moved = firstorder.fit_in_bin(0.95, edges)
    assert firstorder.box_in_bin(moved, edges)
    assert abs(moved - 0.95) < 0.1


def test_grid_rounding_stays_in_box():
    assert size._on_grid(0.3851, 0.01, 0.315, 0.385) == pytest.approx(0.38)
    assert size._on_grid(0.3149, 0.01, 0.315, 0.385) == pytest.approx(0.32)
    assert size._on_grid(106.894, 0.01, 96.0, 118.0) == pytest.approx(106.89)


# ---- measurements ----------------------------------------------------------

def test_cubic_fit_and_white_noise():
    vid = np.linspace(-0.15, 0.15, 61)
    g1, g3 = bench.cubic_fit(vid, 14e-6 * vid - 8e-6 * vid ** 3)
    assert g1 == pytest.approx(14e-6) and g3 == pytest.approx(-8e-6)

    frequency = 10 ** np.linspace(2, 6, 41)
    density = 50e-9 * np.sqrt(1 + 2e3 / frequency)
    white = bench.white_noise(frequency, density)
    band = (frequency > 49e3) & (frequency < 201e3)
    assert band.sum() == 7
    assert white == pytest.approx(math.sqrt(np.mean(density[band] ** 2)))
    with pytest.raises(spice.SimulationError):
        bench.white_noise(frequency[:20], density[:20])


def test_noise_bound():
    bound = bench.noise_bound(14e-6)
    assert bound == pytest.approx(math.sqrt(5 * 4 * 1.380649e-23 * 300.15 / 14e-6))


def test_output_parsing_fails_loudly(tmp_path):
    text = "gm_ac = 1.377488e-05\ngo_ac = nan\n"
    assert spice.read_scalars(text, ["gm_ac"])["gm_ac"] == pytest.approx(1.377488e-05)
    with pytest.raises(spice.SimulationError):
        spice.read_scalars(text, ["go_ac"])
    with pytest.raises(spice.SimulationError):
        spice.read_scalars(text, ["missing"])

    table = tmp_path / "table.txt"
    table.write_text("1 2\n3 4\n")
    scale, values = spice.read_columns(table, 1, 2)
    assert np.array_equal(scale, [1, 3]) and np.array_equal(values[:, 0], [2, 4])
    with pytest.raises(spice.SimulationError):
        spice.read_columns(table, 1, 3)
    table.write_text("1 2\n3 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(table, 1)
    table.write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(table, 1)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "absent.txt", 1)


# ---- offset estimate -------------------------------------------------------------

OFFSET_DESIGN = bench.Design(pair_w=400, pair_l=0.35, pair_nf=40, res_l=100, itail=10e-6,
                             load_w=7.5, load_l=5.66, load_nf=1, tail_w=4, tail_l=2.83,
                             tail_nf=1, tail_count=4)
OFFSET_COEFFICIENTS = {"nfet_01v8_lvt": 5e-3, "pfet_01v8_lvt": 6e-3, "pfet_01v8": 4e-3,
                       "res_high_po": 0.02}


def test_offset_estimate():
    terms = bench.parallel_terms(OFFSET_DESIGN, 20e-6)
    parts = bench.offset_sigma(OFFSET_DESIGN, 14e-6, terms, 25e3, OFFSET_COEFFICIENTS)
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 5e-3 / math.sqrt(140))
    assert parts["load"] == pytest.approx(20 / 14 * 6e-3 / math.sqrt(42.45))
    assert parts["res"] == pytest.approx(5e-6 * 25e3 * math.sqrt(2) * 0.02 / math.sqrt(141))
    assert parts["total"] == pytest.approx(math.sqrt(parts["pair"] ** 2 + parts["load"] ** 2
                                                     + parts["res"] ** 2))

    # At 50 kHz a side carries Itail/8 through a half of four times the area.
    slow = bench.offset_sigma(OFFSET_DESIGN, 3.5e-6, terms, 100e3, OFFSET_COEFFICIENTS,
                              mode="bw50")
    assert slow["res"] == pytest.approx(1.25e-6 * 100e3 * math.sqrt(2) * 0.02 / math.sqrt(564))
    assert slow["load"] == pytest.approx(4 * parts["load"])
    assert slow["pair"] == pytest.approx(parts["pair"])


def network_entries(design, mode, units, switch_on=1e3, switch_off=1e-12):
    """Small-signal entries of the load networks: given units, ideal switches."""
    entries = {}
    for name, nets, model, *_, role in cell.devices(design):
        if role == "switch":
            opened = bench._switch_open(nets, model, mode)
            entries[name.lower()] = {"gm": 0.0, "gds": switch_off if opened else switch_on,
                                     "gmbs": 0.0}
    for name, values in units.items():
        entries[name] = dict(values)
    return entries


def test_parallel_loads_weigh_their_own_gm():
    units = {"xl1": {"gm": 12e-6, "gds": 0.0, "gmbs": 0.0},
             "xl2": {"gm": 10e-6, "gds": 0.0, "gmbs": 0.0}}
    entries = network_entries(FAKE_CENTRE, "bw200", units)
    weights = bench.load_weights(FAKE_CENTRE, entries, "OUTN")
    assert weights["xl1"] == pytest.approx(12e-6, rel=1e-6)
    assert weights["xl2"] == pytest.approx(10e-6, rel=1e-6)
    assert sorted(weights) == ["xk1", "xl1", "xl2", "xs1", "xu1"]

    # A supply switch of conductance G degenerates the unit by 1 / (1 + gm / G).
    entries["xu1"]["gds"] = 1e-3
    weights = bench.load_weights(FAKE_CENTRE, entries, "OUTN")
    assert weights["xl2"] == pytest.approx(10e-6 / 1.01, rel=1e-6)
    assert weights["xl1"] == pytest.approx(12e-6, rel=1e-6)


def test_series_stack_weighs_its_output_unit_most():
    # Square law, Vgt = 1: the supply-end unit is in triode with its drain at
    # 1 - 1/sqrt(2), and the stack acts as one device of gm beta / 2.
    beta, a = 20e-6, 1 / math.sqrt(2)
    units = {"xl1": {"gm": beta * (1 - a), "gds": beta * a, "gmbs": 0.0},
             "xl2": {"gm": beta * a, "gds": 0.0, "gmbs": 0.0}}
    entries = network_entries(FAKE_CENTRE, "bw50", units)
    weights = bench.load_weights(FAKE_CENTRE, entries, "OUTN")
    assert weights["xl2"] == pytest.approx(beta / 2 * a, rel=1e-6)
    assert weights["xl1"] == pytest.approx(beta / 2 * (1 - a), rel=1e-6)
    assert weights["xs1"] == 0 and weights["xu1"] == 0

    # The same units in parallel would be weighed wrongly as series.
    parallel = bench.load_weights(FAKE_CENTRE, network_entries(FAKE_CENTRE, "bw200", units),
                                  "OUTN")
    assert parallel["xl1"] == pytest.approx(beta * (1 - a), rel=1e-6)


def test_singular_load_network_fails():
    units = {"xl1": {"gm": 0.0, "gds": 0.0, "gmbs": 0.0},
             "xl2": {"gm": 1e-5, "gds": 0.0, "gmbs": 0.0}}
    entries = network_entries(FAKE_CENTRE, "bw50", units, switch_on=0.0, switch_off=0.0)
    with pytest.raises(spice.SimulationError):
        bench.load_weights(FAKE_CENTRE, entries, "OUTN")


def test_modes_exempt_switches_idle_units_and_stack_halves():
    wide = bench.exemptions(FAKE_CENTRE, "bw200")
    narrow = bench.exemptions(FAKE_CENTRE, "bw50")
    switches = {name.lower() for name, *_, role in cell.devices(FAKE_CENTRE) if role == "switch"}
    assert set(wide) == switches and set(wide.values()) == {"switch"}
    assert {name for name, why in narrow.items() if why == "off"} == {"xt2", "xt3", "xt4"}
    assert {name for name, why in narrow.items() if why == "stack"} == {"xl1", "xl3"}
    assert {name for name, why in narrow.items() if why == "switch"} == switches


# ---- fake simulator ----------------------------------------------------------
# Figures follow known monomials of the sizes with a small deterministic ripple,
# so that the fits have errors to tighten by. Samples in one corner of the box
# come back unsaturated at 200 kHz, and in another at 50 kHz, with spoiled
# figures.

FAKE_CENTRE = bench.Design(pair_w=429.38, pair_l=0.35, pair_nf=44, res_l=106.89,
                           itail=9.909e-6, load_w=3.69, load_l=7.0, load_nf=1,
                           tail_w=3.96, tail_l=2.83, tail_nf=1, tail_count=4)
FAKE_COEFFICIENTS = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 7e-3, "pfet_01v8": 5.856e-3,
                     "nfet_01v8": 3.356e-3, "res_high_po": 0.0102}
LAWS = {"bw200": {"gm": (14.2e-6, (0.008, 0.0, -0.79, 0.2, 0.0, 0.0)),
                  "go": (0.33e-6, (0.0, -0.3, -0.6, 0.3, 0.08, 0.2)),
                  "g3_g1": (0.55, (0.0, -0.03, -2.4, -2.4, 0.0, 0.0)),
                  "noise": (55e-9, (0.0, 0.0, 0.6, 0.0, 0.1, -0.15)),
                  "pole": (2.9e6, (0.0, 0.0, 0.0, 0.5, -0.5, -1.5))},
        "bw50": {"gm": (3.59e-6, (0.01, 0.0, -0.77, 0.22, 0.0, 0.0)),
                 "go": (0.075e-6, (0.0, -0.3, -0.5, 0.25, 0.1, 0.3)),
                 "g3_g1": (0.545, (0.0, -0.04, -2.3, -2.5, 0.0, 0.0)),
                 "noise": (105e-9, (0.0, 0.0, 0.55, -0.1, 0.1, -0.15)),
                 "pole": (3.0e6, (0.0, 0.0, 0.0, 0.45, -0.5, -1.4))},
        "vsg": (1.03, (0.0, 0.0, 0.0, 0.08, -0.07, 0.07)),
        "load_gm": (13e-6, (0.0, 0.0, 0.0, 0.6, 0.3, -0.4))}


def law(design, figure, mode=None):
    coefficient, exponents = (LAWS[mode] if mode else LAWS)[figure]
    ratio = design.vector() / FAKE_CENTRE.vector()
    ripple = math.exp(0.002 * math.sin(float(np.sum(ratio * (3, 5, 7, 11, 13, 17))) * 40))
    return coefficient * float(np.prod(ratio ** np.asarray(exponents))) * ripple


def fake_unsaturated(design):
    ratio = design.vector() / FAKE_CENTRE.vector()
    return {"bw200": ratio[1] < 0.97 and ratio[5] > 1.03,
            "bw50": ratio[0] > 1.03 and ratio[4] < 0.97}


def fake_devices(design, mode, scale):
    """Operating point of every device: square-law loads, ideal switches."""
    exempt = bench.exemptions(design, mode)
    share = bench.TAIL_SHARE[mode]
    unit = law(design, "load_gm") * scale
    beta = unit / 2 if mode == "bw50" else 0.0
    nets = {name.lower(): terminals for name, terminals, *_ in cell.devices(design)}
    found = {}
    for path, model, role in bench.devices(design):
        name = path.split(".")[-1]
        current = design.itail * share / 2 if role == "pair" else design.load_current
        entry = {"vds": 0.4, "vdsat": 0.1, "id": current, "gm": 28 * current, "gds": 1e-8,
                 "gmbs": 0.0, "cgg": 1e-13, "margin": 0.3, "role": role,
                 "exempt": exempt.get(name)}
        if "load" in role:
            entry.update(gm=unit, cgg=unit / (2 * math.pi * 13e6))
        if role == "switch":
            opened = bench._switch_open(nets[name], model, mode)
            entry.update(gm=0.0, gds=1e-12 if opened else 1e-3, id=0.0, margin=-0.2)
        if exempt.get(name) == "off":
            entry.update(id=0.0, gm=0.0, margin=-0.1)
        if exempt.get(name) == "stack":
            entry.update(gm=beta * (1 - 1 / math.sqrt(2)), gds=beta / math.sqrt(2),
                         margin=-0.25)
        elif role == "load" and mode == "bw50":
            entry.update(gm=beta / math.sqrt(2), id=design.load_current / 2)
        found[name] = entry
    return found


def fake_mode(design, corner, mode, spoiled):
    scale = 2.5 if spoiled else 1.0
    vdd = bench.CONDITIONS[corner]["vdd"]
    vsg = law(design, "vsg") * (1.0 if corner == "ss_high" else 0.89)
    res_half = 24.4e3 * design.res_l / FAKE_CENTRE.res_l
    if mode == "bw50":
        res_half *= 4
    devices = fake_devices(design, mode, scale)
    if spoiled:
        devices["xm1"]["margin"] = 0.02
    current = devices["xm1"]["id"]
    result = {"corner": corner, "mode": mode, "v_tail": 0.35,
              "v_source": 0.35 + current * res_half, "v_vcmfb": vdd - vsg, "v_vbn": 0.66,
              "vsg": vsg, "devices": devices,
              "saturation_margin": min(entry["margin"] for entry in devices.values()
                                       if not entry["exempt"])}
    result["saturated"] = result["saturation_margin"] >= bench.SATURATION_MARGIN
    if corner != "tt":
        return result
    for figure in ("gm", "go", "g3_g1", "noise", "pole"):
        result[figure] = law(design, figure, mode) * scale
    result.update(g1=result["gm"], g3=-8e-6, hd3_dbc=20 * math.log10(result["g3_g1"] * 0.15 ** 2 / 4),
                  noise_1k=120e-9, noise_bound=bench.noise_bound(result["gm"]),
                  excess=2.6)
    return result


def fake_result(design, corner="tt", spoiled=None):
    spoiled = spoiled or {}
    return {mode: fake_mode(design, corner, mode, spoiled.get(mode, False))
            for mode in bench.MODES}


class FakeSimulator:
    """Stands in for bench.simulate. A fault drops the 50 kHz mode, swaps the
    two modes or returns the 200 kHz run for both, as a broken bench would."""

    def __init__(self, fault=None):
        self.calls = []
        self.fault = fault

    def __call__(self, design, folder, name, corner="tt", cell_path=None):
        if cell_path is not None:
            assert Path(cell_path).read_text() == cell.text(design)
        self.calls.append({"name": name, "corner": corner, "vector": design.vector(),
                           "cell_path": cell_path})
        if name.startswith("reference"):
            result = fake_result(design, corner)
            if corner == "tt":
                result["bw200"]["pole"] = 2.6e6
        else:
            result = fake_result(design, corner, spoiled=fake_unsaturated(design))
        if self.fault == "one mode":
            del result["bw50"]
        elif self.fault == "swapped":
            result = {"bw200": result["bw50"], "bw50": result["bw200"]}
        elif self.fault == "same":
            result["bw50"] = result["bw200"]
        return result

    def vectors(self, prefix):
        found = {call["name"]: call["vector"] for call in self.calls
                 if call["name"].startswith(prefix) and call["corner"] == "tt"}
        return np.array([found[name] for name in sorted(found)])


def fake_first_order():
    pair = {"length": 0.35, "width": 429.38, "area": 300.6, "itail": 9.909e-6,
            "two_over_gm": 14.4e3, "r_total": 49.8e3, "res_half": 24.9e3, "go_pair": 0.26e-6,
            "g1": 14e-6, "g3_g1": 0.56, "v_tail": 0.34}
    offset = {"pair": 0.6e-3, "load": 1.2e-3, "res": 0.3e-3, "total": 1.37e-3}
    load = {"length": 7.0, "gm_id": 4.85, "width": 3.69, "vsg": 0.915, "vsg_slow": 1.03,
            "pole": 1.01, "gds": 0.04e-6, "offset": offset, "meets": True,
            "design": FAKE_CENTRE, "tried": 40}
    empty = {"length": 9.0, "tried": 30, "design": None, "meets": False}
    return firstorder.FirstOrder(FAKE_CENTRE, pair, [pair], load, [load, empty],
                                 {"vdsat": 0.118, "unit_current": 2.48e-6}, offset, 28.0,
                                 8.1e7)


@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    """Runs size.main with the simulator, tables and first-order design faked."""
    captured = {}
    real_render = report.render

    def render(**options):
        captured.clear()
        captured.update(options)
        return real_render(**options)

    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    monkeypatch.setattr(tables, "load_tables", lambda workers: None)
    monkeypatch.setattr(spice, "mismatch_coefficients", lambda: dict(FAKE_COEFFICIENTS))
    monkeypatch.setattr(firstorder, "design", lambda *args, **options: fake_first_order())
    monkeypatch.setattr(report, "render", render)

    def run(*words, fault=None):
        simulator = FakeSimulator(fault)
        monkeypatch.setattr(bench, "simulate", simulator)
        cell_path = tmp_path / "ota.spice"
        report_path = tmp_path / "report.md"
        status = size.main(["--workers", "2", "--go-max", "0.4", "--offset-max", "1.95",
                            "--offset-max-50", "2.0", "--cell", str(cell_path),
                            "--report", str(report_path), *words])
        return status, simulator, dict(captured), cell_path, report_path
    return run


# ---- whole flow on the fake simulator ------------------------------------------

def test_flow_follows_its_seed(fake_flow):
    _, first, _, _, _ = fake_flow("--seed", "11")
    _, again, _, _, _ = fake_flow("--seed", "11")
    _, other, _, _, _ = fake_flow("--seed", "12")
    faces = 2 ** (len(bench.VARIABLES) - 1) + 1
    assert np.array_equal(first.vectors("sample"), again.vectors("sample"))
    assert np.array_equal(first.vectors("check"), again.vectors("check"))
    assert np.array_equal(first.vectors("sample")[:faces], other.vectors("sample")[:faces])
    assert not np.any(np.all(np.isclose(first.vectors("sample")[faces:],
                                        other.vectors("sample")[faces:]), axis=1))
    assert not np.any(np.all(np.isclose(first.vectors("check"), other.vectors("check")),
                             axis=1))


def test_check_points_are_fresh_and_inside_the_box(fake_flow):
    status, simulator, captured, _, _ = fake_flow("--seed", "11")
    assert status == 0
    samples = simulator.vectors("sample")
    checks = simulator.vectors("check")
    assert len(samples) == size.RUNS and len(checks) == size.VALIDATION_RUNS
    for check in checks:
        assert not np.any(np.all(np.isclose(samples, check, rtol=1e-9), axis=1))
    assert np.all(checks > captured["lower"]) and np.all(checks < captured["upper"])


def test_flow_discards_runs_unsaturated_in_either_mode(fake_flow):
    status, simulator, captured, _, report_path = fake_flow("--seed", "11")
    assert status == 0
    samples = captured["samples"]
    spoiled = {mode: [sample for sample in samples if not sample["modes"][mode]["saturated"]]
               for mode in bench.MODES}
    assert all(spoiled.values())
    dropped = [sample for sample in samples if not sample["saturated"]]
    assert len(dropped) < len(samples) - 20
    assert len(dropped) > max(len(runs) for runs in spoiled.values())
    assert len(captured["kept"]) == len(samples) - len(dropped)
    assert all(sample["saturated"] for sample in captured["kept"])
    assert len(captured["checked"]) == sum(check["saturated"]
                                           for check in captured["validation"])

    # A spoiled sample of either mode in the fits of either would pull these
    # exponents far off.
    for mode in bench.MODES:
        for figure in ("gm", "go", "g3_g1", "noise", "pole"):
            fit = captured["fits"][mode][figure]
            assert np.allclose(fit.monomial.exponents, LAWS[mode][figure][1], atol=0.05), \
                (mode, figure)
            assert fit.monomial.coefficient * np.prod(FAKE_CENTRE.vector()
                                                      ** np.asarray(fit.monomial.exponents)) \
                == pytest.approx(LAWS[mode][figure][0], rel=0.01), (mode, figure)
            assert fit.max_error < 0.01
    assert f"{len(dropped)} of {len(samples)} runs were discarded" in report_path.read_text()


def test_flow_tightens_every_bound_by_its_error(fake_flow):
    status, _, captured, _, _ = fake_flow("--seed", "11")
    assert status == 0
    fits, out_of_sample, errors = (captured["fits"], captured["out_of_sample"],
                                   captured["errors"])
    expected = {}
    for mode in bench.MODES:
        for figure, fit in fits[mode].items():
            assert errors[mode][figure] == max(fit.max_error, out_of_sample[mode][figure][1])
            assert errors[mode][figure] > 0
        error = errors[mode]
        names = {"Gm": error["gm"], "Gm, upper": error["gm"], "go": error["go"],
                 "abs(g3/g1)": error["g3_g1"],
                 "noise * sqrt(Gm)": error["noise"] + 0.5 * error["gm"],
                 "offset sigma": error["offset"], "VCMFB pole": error["pole"]}
        if mode == "bw200":
            names["load VSG at ss"] = error["vsg_ss"]
        expected.update({size.constraint_name(name, mode): value
                         for name, value in names.items()})
    constraints = captured["constraints"]
    assert sorted(constraint.name for constraint in constraints) == sorted(expected)
    x = captured["solution"].x
    for constraint in constraints:
        sign = 1 if constraint.sense == ">=" else -1
        assert constraint.bound == pytest.approx(
            constraint.target * (1 + sign * expected[constraint.name]), rel=1e-12)
        assert sign * (constraint.monomial(x) - constraint.bound) >= -1e-9 * constraint.bound


def test_flow_holds_each_mode_to_its_own_targets(fake_flow):
    status, _, captured, _, report_path = fake_flow("--seed", "11")
    assert status == 0
    targets = {constraint.name: constraint.target for constraint in captured["constraints"]}
    assert targets["Gm (200 kHz)"] == pytest.approx(14e-6)
    assert targets["Gm (50 kHz)"] == pytest.approx(3.55e-6 * 0.98)
    assert targets["Gm, upper (50 kHz)"] == pytest.approx(3.55e-6 * 1.02)
    assert targets["offset sigma (200 kHz)"] == pytest.approx(1.95e-3)
    assert targets["offset sigma (50 kHz)"] == pytest.approx(2.0e-3)
    assert targets["go (50 kHz)"] == pytest.approx(0.4e-6 * 3.55 / 14)
    assert targets["VCMFB pole (50 kHz)"] == pytest.approx(2.6e6 / 4)
    assert targets["VCMFB pole (200 kHz)"] == pytest.approx(2.6e6)

    # Each mode's fits are its own: the 50 kHz Gm is near a quarter of the other.
    x = captured["solution"].x
    fits = captured["fits"]
    ratio = fits["bw50"]["gm"].monomial(x) / fits["bw200"]["gm"].monomial(x)
    assert 0.24 < ratio < 0.27
    typical = captured["typical"]
    assert typical["bw50"]["gm"] == pytest.approx(law(captured["chosen"], "gm", "bw50"))
    text = report_path.read_text()
    assert "Target 50 kHz" in text and "Target 200 kHz" in text
    assert "Gm (50 kHz)" in text and "offset sigma (50 kHz)" in text


@pytest.mark.parametrize("fault, message", [("swapped", "Gm, upper (50 kHz)"),
                                            ("same", "Gm, upper (50 kHz)")])
def test_flow_fails_when_the_modes_are_mixed_up(fake_flow, capsys, fault, message):
    status, _, _, cell_path, report_path = fake_flow("--seed", "11", fault=fault)
    assert status == 1
    error = capsys.readouterr().err
    assert "infeasible" in error and message in error
    assert not cell_path.exists() and not report_path.exists()


def test_flow_fails_when_a_mode_is_not_simulated(fake_flow):
    with pytest.raises(spice.SimulationError, match="50 kHz"):
        fake_flow("--seed", "11", fault="one mode")


def test_flow_writes_and_simulates_the_product_cell(fake_flow):
    status, simulator, captured, cell_path, report_path = fake_flow("--seed", "11")
    assert status == 0
    chosen = captured["chosen"]
    assert cell_path.read_text() == cell.text(chosen)
    final = [call for call in simulator.calls if call["name"].startswith("chosen")]
    assert {call["corner"] for call in final} == {"tt", "ss_high"}
    assert all(call["cell_path"] == str(cell_path) for call in final)
    assert all(call["cell_path"] is None for call in simulator.calls
               if call["name"].startswith(("sample", "check")))
    assert set(captured["typical"]) == set(captured["slow"]) == set(bench.MODES)
    text = report_path.read_text()
    for heading in ("## 3 Performance", "## 9 Monomial fits", "Out-of-sample max"):
        assert heading in text


def test_flow_fails_when_offset_cannot_hold(fake_flow, capsys):
    status, _, _, cell_path, report_path = fake_flow("--seed", "11", "--offset-max", "0.5")
    assert status == 1
    assert "offset sigma (200 kHz)" in capsys.readouterr().err
    assert not cell_path.exists() and not report_path.exists()


def test_flow_fails_when_the_50_khz_offset_cannot_hold(fake_flow, capsys):
    status, _, _, cell_path, _ = fake_flow("--seed", "11", "--offset-max-50", "0.5")
    assert status == 1
    assert "offset sigma (50 kHz)" in capsys.readouterr().err
    assert not cell_path.exists()


# ---- pieces of the flow ----------------------------------------------------------

def fit_of(error):
    return monomial.Fit(monomial.Monomial(1.0, (0.0,) * 6), error / 2, error, 60)


def test_tightening_takes_the_larger_error():
    fits = {"bw200": {"gm": fit_of(0.004), "go": fit_of(0.001)},
            "bw50": {"gm": fit_of(0.001), "go": fit_of(0.003)}}
    out_of_sample = {"bw200": {"gm": (0.001, 0.002), "go": (0.002, 0.006)},
                     "bw50": {"gm": (0.001, 0.005), "go": (0.001, 0.002)}}
    errors = size.tightening(fits, out_of_sample)
    assert errors == {"bw200": {"gm": 0.004, "go": 0.006}, "bw50": {"gm": 0.005, "go": 0.003}}


def test_program_bounds_are_tightened():
    fits = {mode: {figure: fit_of(0.01 * (index + 1))
                   for index, figure in enumerate(size.FIGURES)} for mode in bench.MODES}
    errors = {"bw200": {figure: 0.02 * (index + 1) for index, figure in enumerate(size.FIGURES)},
              "bw50": {figure: 0.01 * (index + 2) for index, figure in enumerate(size.FIGURES)}}
    targets = firstorder.Targets()
    constraints = {constraint.name: constraint
                   for constraint in size.program(fits, errors, targets, 0.4e-6, 1.9e-3,
                                                  2.05e-3, 2.7e6)}
    wide, narrow = errors["bw200"], errors["bw50"]
    assert constraints["Gm (200 kHz)"].bound == pytest.approx(targets.gm * (1 + wide["gm"]))
    assert constraints["Gm, upper (200 kHz)"].bound == pytest.approx(
        targets.gm * (1 + targets.gm_band) * (1 - wide["gm"]))
    assert constraints["go (200 kHz)"].bound == pytest.approx(0.4e-6 * (1 - wide["go"]))
    assert constraints["offset sigma (200 kHz)"].bound == pytest.approx(
        1.9e-3 * (1 - wide["offset"]))
    assert constraints["offset sigma (200 kHz)"].target == 1.9e-3
    assert constraints["load VSG at ss (200 kHz)"].bound == pytest.approx(
        (1.62 - 0.55) * (1 - wide["vsg_ss"]))
    assert constraints["VCMFB pole (200 kHz)"].bound == pytest.approx(2.7e6 * (1 + wide["pole"]))
    assert constraints["VCMFB pole (200 kHz)"].sense == ">="

    assert constraints["Gm (50 kHz)"].bound == pytest.approx(3.55e-6 * 0.98 * (1 + narrow["gm"]))
    assert constraints["Gm, upper (50 kHz)"].bound == pytest.approx(
        3.55e-6 * 1.02 * (1 - narrow["gm"]))
    assert constraints["go (50 kHz)"].bound == pytest.approx(
        0.4e-6 * 3.55 / 14 * (1 - narrow["go"]))
    assert constraints["offset sigma (50 kHz)"].bound == pytest.approx(
        2.05e-3 * (1 - narrow["offset"]))
    assert constraints["abs(g3/g1) (50 kHz)"].bound == pytest.approx(
        targets.g3_g1 * (1 - narrow["g3_g1"]))
    assert constraints["VCMFB pole (50 kHz)"].bound == pytest.approx(
        2.7e6 / 4 * (1 + narrow["pole"]))
    assert "load VSG at ss (50 kHz)" not in constraints
    assert len(constraints) == 15


def sample(vector, value, saturated, narrow=None):
    narrow = value if narrow is None else narrow
    return {"vector": np.asarray(vector, dtype=float), "saturated": saturated,
            "modes": {"bw200": {figure: value for figure in size.FIGURES},
                      "bw50": {figure: narrow for figure in size.FIGURES}}}


def test_fit_figures_discards_unsaturated_samples():
    x, y = synthetic(2e-5, (0.1, -0.2, -0.8, 0.3, 0.05, -0.4))
    samples = [sample(row, value, True, value / 4) for row, value in zip(x, y)]
    samples[5] = sample(x[5], y[5] * 3, False)
    samples[40] = sample(x[40], y[40] / 3, False)
    kept, fits = size.fit_figures(samples)
    assert len(kept) == 62
    assert fits["bw200"]["gm"].max_error < 1e-9
    assert fits["bw50"]["gm"].max_error < 1e-9
    assert fits["bw50"]["gm"].monomial.coefficient == pytest.approx(
        fits["bw200"]["gm"].monomial.coefficient / 4)

    del samples[7]["modes"]["bw50"]
    with pytest.raises(monomial.FitError, match="50 kHz"):
        size.fit_figures(samples)


def test_validation_errors_use_saturated_points_only():
    x, y = synthetic(2e-5, (0.1, -0.2, -0.8, 0.3, 0.05, -0.4), runs=40)
    fit = monomial.fit_monomial(x, y)
    fits = {mode: {figure: fit for figure in size.FIGURES} for mode in bench.MODES}
    checks = [sample(x[index], y[index] * 1.02, True, y[index] * 1.05) for index in range(3)]
    checks.append(sample(x[3], y[3] * 5, False))
    kept, errors = size.validation_errors(fits, checks)
    assert len(kept) == 3
    assert errors["bw200"]["gm"][0] == pytest.approx(0.02 / 1.02, rel=1e-6)
    assert errors["bw200"]["gm"][1] == pytest.approx(0.02 / 1.02, rel=1e-6)
    assert errors["bw50"]["gm"][1] == pytest.approx(0.05 / 1.05, rel=1e-6)
    with pytest.raises(monomial.FitError):
        size.validation_errors(fits, [checks[3]])


def test_validation_points_follow_the_seed():
    first = experiment.validation_design(6, 16, 3)
    assert first.shape == (16, 6) and np.all(np.abs(first) < 1)
    assert np.array_equal(first, experiment.validation_design(6, 16, 3))
    assert not np.allclose(first, experiment.validation_design(6, 16, 4))
    interior = experiment.coded_design(6, 64, 3)[33:]
    assert not np.any(np.all(np.isclose(interior[:16], first), axis=1))


def test_infeasible_program_names_the_best_reach():
    lower, upper = CENTRE * 0.9, CENTRE * 1.1
    objective = monomial.Monomial.variable(3, 6)
    current = monomial.Monomial.variable(3, 6)
    area = monomial.Monomial(1.0, (0, 0, 0, 0, 1, 1))
    constraints = [monomial.Constraint("current", current, ">=", CENTRE[3]),
                   monomial.Constraint("spread", current * area ** -1, "<=",
                                       CENTRE[3] / (CENTRE[4] * CENTRE[5]) * 0.8)]
    with pytest.raises(monomial.InfeasibleError, match="with the others held, spread"):
        monomial.solve(objective, constraints, lower, upper)


# ---- bench -----------------------------------------------------------------------

def fake_run_deck(design, margins, decks, swapped=False, currents=None):
    """ngspice stand-in that prints the bench's figures in both modes and writes
    their files. Margins and currents are keyed by (mode, device). A swapped
    deck gives each mode the currents of the other."""
    currents = currents or {}
    def run_deck(text, folder, name):
        decks.append(text)
        lines = []
        for mode in bench.MODES:
            source = bench.MODES[1 - bench.MODES.index(mode)] if swapped else mode
            exempt = bench.exemptions(design, source)
            _, names = bench._operating_point_lines(design, mode)
            values = {name: 1e-6 for name in names}
            values.update({f"{key}_{mode}": value for key, value in
                           (("v_tail", 0.35), ("v_source", 0.47), ("v_vcmfb", 0.9),
                            ("v_vbn", 0.66), ("v_bw50", 0.0), ("v_bw200", 1.8))})
            for path, _, _ in bench.devices(design):
                key = bench._name(path)
                device = path.split(".")[-1]
                values[f"{key}_vds_{mode}"] = 0.5
                values[f"{key}_vdsat_{mode}"] = 0.5 - margins.get((mode, device), 0.3)
                if exempt.get(device) == "off":
                    values[f"{key}_id_{mode}"] = 0.0
                if (mode, device) in currents:
                    values[f"{key}_id_{mode}"] = currents[(mode, device)]
            values[f"xota_xm1_id_{mode}"] = design.itail * bench.TAIL_SHARE[source] / 2
            values.update({f"gm_ac_{mode}": 14e-6, f"go_ac_{mode}": 0.3e-6,
                           f"pole_ac_{mode}": 2.8e6})
            lines += [f"{key} = {value:.6e}" for key, value in values.items()]
            vid = np.linspace(-bench.SWEEP_PEAK, bench.SWEEP_PEAK, 61)
            np.savetxt(Path(folder) / f"{name}_{mode}_transfer.txt",
                       np.column_stack([vid, 14e-6 * vid - 8e-6 * vid ** 3]))
            frequency = np.logspace(2, 6, 41)
            np.savetxt(Path(folder) / f"{name}_{mode}_noise.txt",
                       np.column_stack([frequency, 55e-9 * np.ones(41)]))
        return "\n".join(lines)
    return run_deck


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "model_lines", lambda corner="tt": ["* models"])

    def run(margins=None, swapped=False, currents=None, name="sample", design=FAKE_CENTRE,
            **options):
        decks = []
        monkeypatch.setattr(spice, "run_deck",
                            fake_run_deck(design, margins or {}, decks, swapped, currents))
        return bench.simulate(design, tmp_path, name, **options), decks
    return run


@pytest.mark.parametrize("mode, device, margin, saturated", [
    ("bw200", "xl3", 0.3, True), ("bw200", "xl3", 0.051, True),
    ("bw200", "xl3", 0.049, False), ("bw200", "xl3", -0.1, False),
    ("bw50", "xl4", 0.049, False), ("bw50", "xm2", -0.1, False),
    ("bw50", "xt1", 0.049, False), ("bw200", "xt4", 0.049, False),
    ("bw50", "xl3", -0.2, True), ("bw50", "xt4", -0.1, True), ("bw200", "xw1", -0.3, True)])
def test_simulate_flags_a_device_out_of_saturation(fake_bench, mode, device, margin, saturated):
    results, _ = fake_bench({(mode, device): margin})
    result = results[mode]
    other = results[bench.MODES[1 - bench.MODES.index(mode)]]
    assert result["saturated"] is saturated
    assert other["saturated"] is True
    assert result["devices"][device]["margin"] == pytest.approx(margin)
    checked = not result["devices"][device]["exempt"]
    assert result["saturation_margin"] == pytest.approx(min(margin, 0.3) if checked else 0.3)


def test_simulate_runs_the_written_cell(fake_bench, tmp_path):
    results, decks = fake_bench()
    own = tmp_path / "sample_ota.spice"
    assert f".include {own.resolve()}" in decks[0]
    assert "XOTA inp inn outp outn vcmfb vbn bw50 bw200 vdd 0 ota" in decks[0]
    assert not any(line.startswith(("XM", "XR", "XL1", "XT1")) for line in decks[0].splitlines())
    assert set(results) == set(bench.MODES)
    assert results["bw200"]["pole"] == pytest.approx(2.8e6)
    assert results["bw50"]["mode"] == "bw50"

    product = tmp_path / "product" / "ota.spice"
    cell.write(FAKE_CENTRE, product)
    _, decks = fake_bench(name="chosen", cell_path=product)
    assert f".include {product.resolve()}" in decks[0]
    stale = FAKE_CENTRE.with_vector(FAKE_CENTRE.vector() * 1.01)
    with pytest.raises(spice.SimulationError):
        fake_bench(name="chosen", cell_path=product, design=stale)


def pin_levels_at_each_analysis(text):
    """BW50 and BW200 in force at each op of a deck, from its sources and alters."""
    levels = {}
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("VBW50", "VBW200"):
            levels[words[0]] = float(words[3])
        match = re.fullmatch(r"alter @(VBW50|VBW200)\[dc\]=(\S+)", line)
        if match:
            levels[match.group(1)] = float(match.group(2))
        if line == "op":
            found.append((levels["VBW50"], levels["VBW200"]))
    return found


@pytest.mark.parametrize("corner", ["tt", "ss_high"])
def test_deck_drives_each_mode_with_its_pins(corner):
    text = bench.deck(FAKE_CENTRE, corner, "sample", "ota.spice")
    vdd = bench.CONDITIONS[corner]["vdd"]
    assert pin_levels_at_each_analysis(text) == [(0.0, vdd), (vdd, 0.0)]
    assert [mode for mode in bench.MODES] == ["bw200", "bw50"]
    body = text.split(".control")[1]
    first, second = body.split("alter @VBW50")
    assert "v_tail_bw200" in first and "v_tail_bw50" not in first
    assert "v_tail_bw50" in second and "v_tail_bw200" not in second
    if corner == "tt":
        for mode, part in (("bw200", first), ("bw50", second)):
            assert f"print gm_ac_{mode}" in part
            assert f"wrdata sample_{mode}_transfer.txt" in part
            assert f"wrdata sample_{mode}_noise.txt" in part
    else:
        assert "gm_ac" not in body


def test_simulate_fails_when_the_pins_are_swapped(fake_bench):
    with pytest.raises(spice.SimulationError, match="pair current"):
        fake_bench(swapped=True)


@pytest.mark.parametrize("current, fails", [(0.0, False), (0.009, False), (0.011, True),
                                             (1.0, True)])
def test_simulate_fails_when_an_idle_unit_conducts(fake_bench, current, fails):
    unit = FAKE_CENTRE.load_current
    if not fails:
        results, _ = fake_bench(currents={("bw50", "xt3"): current * unit})
        assert results["bw50"]["devices"]["xt3"]["exempt"] == "off"
        return
    with pytest.raises(spice.SimulationError, match="XT3"):
        fake_bench(currents={("bw50", "xt3"): current * unit})


def test_sample_run_needs_both_modes(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", FakeSimulator("one mode"))
    job = size._sample_job(FAKE_CENTRE, "sample00", FAKE_COEFFICIENTS)
    with pytest.raises(spice.SimulationError, match="50 kHz"):
        job(tmp_path)


# ---- cell writer -------------------------------------------------------------------

def instance_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1] in ("X", "C")}


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def sizes(words):
    return {key: float(value) for key, value in parameters(words).items()}


SEGMENT_LETTERS = "ABCDEFGHIJKLMNOP"


def test_writer_has_the_product_structure():
    text = cell.text(FAKE_CENTRE)
    found = instance_lines(text)
    segments = [f"XR{half}{letter}" for half in (1, 2) for letter in SEGMENT_LETTERS]
    devices = ["XM1", "XM2"] + segments + [f"XT{unit}" for unit in range(1, 5)] \
        + [f"XE{unit}" for unit in range(1, 5)] + [f"XL{unit}" for unit in range(1, 5)] \
        + [f"{kind}{side}" for kind in ("XS", "XU", "XK", "XW") for side in (1, 2)]
    assert sorted(found) == sorted(devices)
    assert ".subckt ota INP INN OUTP OUTN VCMFB VBN BW50 BW200 VDD VSS" in text
    assert [found[name][1] for name in ("XL1", "XL2", "XL3", "XL4")] == \
        ["AN", "OUTN", "AP", "OUTP"]
    for name in devices:
        if name.startswith("XR"):
            continue
        assert {"w", "l", "ad", "as", "pd", "ps"} <= set(parameters(found[name]))
        assert "m" not in parameters(found[name])
    assert all(found[f"XL{unit}"][5] == cell.LOAD_MODEL for unit in range(1, 5))
    assert cell.GENERATED in text


def test_mode_switches_take_their_pins():
    found = instance_lines(cell.text(FAKE_CENTRE))
    gates = {name: words[2] for name, words in found.items() if name[:2] in
             ("XE", "XS", "XU", "XK", "XW")}
    assert gates == {"XE1": "VDD", "XE2": "BW200", "XE3": "BW200", "XE4": "BW200",
                     "XS1": "BW50", "XS2": "BW50", "XU1": "BW50", "XU2": "BW50",
                     "XK1": "BW200", "XK2": "BW200", "XW1": "BW200", "XW2": "BW200"}
    assert [found[f"XT{unit}"][1] for unit in range(1, 5)] == ["T1", "T2", "T3", "T4"]
    assert all(found[f"XE{unit}"][1] == "TAIL" and found[f"XE{unit}"][3] == f"T{unit}"
               for unit in range(1, 5))
    assert (found["XK1"][1], found["XK1"][3]) == ("BN", "AN")
    assert (found["XS1"][1], found["XS1"][3]) == ("OUTN", "AN")
    assert (found["XU1"][1], found["XU1"][3]) == ("BN", "VDD")


def test_degeneration_halves_are_series_segments():
    found = instance_lines(cell.text(FAKE_CENTRE))
    for half, top in ((1, "SP"), (2, "SN")):
        chain = [found[f"XR{half}{letter}"] for letter in SEGMENT_LETTERS]
        assert chain[0][1] == top and chain[-1][2] == "TAIL"
        for first, second in zip(chain, chain[1:]):
            assert first[2] == second[1]
        lengths = [float(parameters(words)["l"]) for words in chain]
        assert sum(lengths[:cell.RES_SEGMENTS]) == pytest.approx(FAKE_CENTRE.res_l, abs=0.02)
        assert len(set(lengths)) == 1

        # The switch shorts the added segments from the end of the first four.
        switch = found[f"XW{half}"]
        assert (switch[1], switch[3]) == (chain[cell.RES_SEGMENTS - 1][2], "TAIL")


def test_junction_areas_of_fingered_and_single_devices():
    pair = cell.junctions(429.44, 44)
    assert pair["ad"] == pytest.approx(62.27, abs=0.01)
    assert pair["as"] == pytest.approx(65.1, abs=0.01)
    assert pair["pd"] == pytest.approx(12.76, abs=0.01)
    assert pair["ps"] == pytest.approx(32.86, abs=0.01)
    load = cell.junctions(7.34, 1)
    assert load == pytest.approx({"ad": 2.1286, "as": 2.1286, "pd": 15.26, "ps": 15.26})
    with pytest.raises(cell.CellError):
        cell.junctions(10.0, 3)


ROOT = Path(__file__).resolve().parents[1]


def committed_design():
    """Sizes read back from cells/ota.spice."""
    text = (ROOT / "cells" / "ota.spice").read_text()
    found = instance_lines(text)
    pair, res, tail, load = (parameters(found[name]) for name in ("XM1", "XR1A", "XT1", "XL1"))
    itail = float(re.search(r"Itail = ([0-9.]+) uA", text).group(1)) * 1e-6
    return text, bench.Design(
        pair_w=float(pair["w"]), pair_l=float(pair["l"]), pair_nf=int(pair.get("nf", 1)),
        res_l=float(res["l"]) * cell.RES_SEGMENTS, itail=itail, load_w=float(load["w"]), load_l=float(load["l"]),
        load_nf=int(load.get("nf", 1)), tail_w=float(tail["w"]), tail_l=float(tail["l"]),
        tail_nf=int(tail.get("nf", 1)), tail_count=4)


def test_committed_cell_is_the_writer_text():
    text, design = committed_design()
    assert text == cell.text(design)


def test_committed_cmfb_is_the_writer_text():
    _, design = committed_design()
    assert (ROOT / "cells" / "cmfb.spice").read_text() == cell.cmfb_text(design)


def test_cmfb_diodes_are_load_units_and_tails_tail_units():
    _, design = committed_design()
    written = instance_lines(cell.text(design))
    cmfb = instance_lines(cell.cmfb_text(design))
    for names, unit in ((("XDC1", "XDC2", "XDX1", "XDX2"), "XL1"),
                        (("XTA1", "XTA2", "XTB1", "XTB2"), "XT1")):
        for name in names:
            assert cmfb[name][5] == written[unit][5]
            assert sizes(cmfb[name]) == sizes(written[unit])


def test_hand_written_bias_units_are_the_tail_unit():
    _, design = committed_design()
    tail = sizes(instance_lines(cell.text(design))["XT1"])
    for path, names in (("gm_cell.spice", ("XD",)), ("bias.spice", ("XN1", "XN2", "XN3", "XN4", "XN5"))):
        found = instance_lines((ROOT / "cells" / path).read_text())
        for name in names:
            assert sizes(found[name]) == tail, f"{name} of {path}"

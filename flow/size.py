# -----------------------------------------------------------------------------
# size.py
# Local monomial sizing of the transconductor
# -----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np

from flow import bench, cell, experiment, firstorder, monomial, report, spice, tables

RUNS = 64
VALIDATION_RUNS = 16
SEED = 20110509
FIGURES = ("gm", "go", "g3_g1", "noise", "offset", "vsg_ss", "pole")
GRID = 0.01
CURRENT_GRID = 10e-9
CELL = spice.ROOT / "cells" / "ota.spice"

# Tail currents this close to the least one count as equal, so variables with
# negligible fitted exponents stay at the centre. Keep it below the mean fit
# errors listed in the report.
TOLERANCE = 0.002

# The cell as sized with pfet_01v8 loads. Its VCMFB pole with LVT loads of the
# same size is the floor of the program, so the CMFB margin does not fall below
# what those loads give.
REFERENCE = bench.Design(pair_w=429.44, pair_l=0.35, pair_nf=44, res_l=104.59,
                         itail=10.2e-6, load_w=7.34, load_l=5.66, load_nf=1,
                         tail_w=3.96, tail_l=2.83, tail_nf=1, tail_count=4)


# ---- experiment ------------------------------------------------------------

def both_modes(results, name):
    missing = [bench.MODE_NAMES[mode] for mode in bench.MODES if mode not in results]
    if missing:
        raise spice.SimulationError(f"{name}: no run in the {' and '.join(missing)} mode")
    return results


def _sample_job(design, name, coefficients):
    def job(folder):
        typical = both_modes(bench.simulate(design, folder, name), name)
        slow = both_modes(bench.simulate(design, folder, f"{name}_ss", corner="ss_high"), name)
        modes = {}
        for mode in bench.MODES:
            result = typical[mode]
            result["offset"] = bench.offset_from_run(design, result, coefficients)["total"]
            result["vsg_ss"] = slow[mode]["vsg"]
            result["slow_margin"] = slow[mode]["saturation_margin"]
            modes[mode] = result
        return {"vector": design.vector(), "modes": modes,
                "saturated": all(result["saturated"] for result in modes.values()),
                "saturation_margin": min(result["saturation_margin"]
                                         for result in modes.values())}
    return job


def experiment_points(runs, seed, validation_runs=VALIDATION_RUNS):
    """Coded experiment and coded out-of-sample points, both from the seed."""
    factors = len(bench.VARIABLES)
    return (experiment.coded_design(factors, runs, seed),
            experiment.validation_design(factors, validation_runs, seed))


def run_samples(centre, coded, checks, workers, coefficients):
    """Simulate the experiment and the out-of-sample points in one pool."""
    jobs = []
    for prefix, points in (("sample", coded), ("check", checks)):
        for index, point in enumerate(experiment.decode(points, centre.vector())):
            jobs.append(_sample_job(centre.with_vector(point), f"{prefix}{index:02d}",
                                    coefficients))
    results = spice.run_pool(jobs, workers, "worker")
    return results[:len(coded)], results[len(coded):]


# ---- fits and program ------------------------------------------------------

def _figure_values(points, mode, figure):
    try:
        return [point["modes"][mode][figure] for point in points]
    except KeyError as missing:
        raise monomial.FitError(f"a run has no {figure} in the "
                                f"{bench.MODE_NAMES[mode]} mode ({missing})") from None


def fit_figures(samples):
    """Fits of every figure in every mode over the runs saturated in both."""
    kept = [sample for sample in samples if sample["saturated"]]
    x = np.array([sample["vector"] for sample in kept])
    return kept, {mode: {figure: monomial.fit_monomial(x, _figure_values(kept, mode, figure))
                         for figure in FIGURES}
                  for mode in bench.MODES}


def validation_errors(fits, checks):
    """Mean and largest relative error of each fit on the saturated check points."""
    kept = [check for check in checks if check["saturated"]]
    if not kept:
        raise monomial.FitError("no out-of-sample point is saturated")
    x = np.array([check["vector"] for check in kept])
    return kept, {mode: {figure: monomial.relative_errors(fit.monomial, x,
                                                          _figure_values(kept, mode, figure))
                         for figure, fit in figures.items()}
                  for mode, figures in fits.items()}


def tightening(fits, out_of_sample):
    """Error that tightens each bound: the larger of in-sample and out-of-sample."""
    return {mode: {figure: max(fit.max_error, out_of_sample[mode][figure][1])
                   for figure, fit in figures.items()}
            for mode, figures in fits.items()}


def mode_bounds(targets, go_max, offset_max, offset_max_50, pole_min):
    """Bounds of each mode before tightening.

    The 50 kHz mode keeps the go / Gm, the excess noise factor and the HD3 of
    the 200 kHz one. Its CMFB loops cross over four times lower, so a quarter
    of the pole floor keeps their margin. Its load VSG is that of the same
    CMFB diode and carries no bound of its own.
    """
    scale = targets.gm_50 / targets.gm
    return {"bw200": {"gm": (targets.gm, targets.gm * (1 + targets.gm_band)),
                      "go": go_max, "offset": offset_max, "vsg_ss": targets.vsg_max,
                      "pole": pole_min},
            "bw50": {"gm": (targets.gm_50 * (1 - targets.gm_50_band),
                            targets.gm_50 * (1 + targets.gm_50_band)),
                     "go": go_max * scale, "offset": offset_max_50, "vsg_ss": None,
                     "pole": pole_min * targets.mode_scale}}


def constraint_name(name, mode):
    return f"{name} ({bench.MODE_NAMES[mode]})"


def program(fits, errors, targets, go_max, offset_max, offset_max_50, pole_min):
    """Constraints of the program in both modes, each bound tightened by its
    figure's error in that mode.

    A fit that is no worse at the solution than on the samples and the check
    points then leaves the re-simulated point on the right side of its target.
    Gm is held within a narrow band in each mode, because the filter's
    capacitors are sized for it and a higher Gm would otherwise be spent on
    a lower input-referred offset.
    """
    temperature = bench.CONDITIONS["tt"]["temp"] + 273.15
    noise_limit = math.sqrt(targets.excess * 4 * bench.BOLTZMANN * temperature)
    bounds = mode_bounds(targets, go_max, offset_max, offset_max_50, pole_min)

    found = []
    for mode in bench.MODES:
        fit, error, bound = fits[mode], errors[mode], bounds[mode]

        def below(name, model, target, tightened):
            found.append(monomial.Constraint(constraint_name(name, mode), model, "<=",
                                             target * (1 - tightened), target))

        def above(name, model, target, tightened):
            found.append(monomial.Constraint(constraint_name(name, mode), model, ">=",
                                             target * (1 + tightened), target))

        low, high = bound["gm"]
        above("Gm", fit["gm"].monomial, low, error["gm"])
        below("Gm, upper", fit["gm"].monomial, high, error["gm"])
        below("go", fit["go"].monomial, bound["go"], error["go"])
        below("abs(g3/g1)", fit["g3_g1"].monomial, targets.g3_g1, error["g3_g1"])
        below("noise * sqrt(Gm)", fit["noise"].monomial * fit["gm"].monomial ** 0.5,
              noise_limit, error["noise"] + 0.5 * error["gm"])
        below("offset sigma", fit["offset"].monomial, bound["offset"], error["offset"])
        if bound["vsg_ss"] is not None:
            below("load VSG at ss", fit["vsg_ss"].monomial, bound["vsg_ss"], error["vsg_ss"])
        above("VCMFB pole", fit["pole"].monomial, bound["pole"], error["pole"])
    return found


STUDY_STEP = 0.025e-3


def offset_study(fits, errors, targets, go_max, offset_max, offset_max_50, pole_min,
                 lower, upper):
    """Least Itail of the same program at other 50 kHz offset bounds, from the
    200 kHz bound up to the one that scales to the output limit."""
    scaled = report.OUTPUT_OFFSET_LIMIT / report.OFFSET_GAIN
    steps = np.arange(offset_max, scaled, STUDY_STEP)
    objective = monomial.Monomial.variable(bench.VARIABLES.index("itail"),
                                           len(bench.VARIABLES))
    found = []
    for bound in sorted({round(value, 9) for value in (*steps, offset_max_50, scaled)}):
        constraints = program(fits, errors, targets, go_max, offset_max, bound, pole_min)
        try:
            least = monomial.solve(objective, constraints, lower, upper).least
        except monomial.InfeasibleError:
            least = None
        found.append({"bound": bound, "output": bound * report.OFFSET_GAIN,
                      "itail": least})
    return found


# ---- layout grid -----------------------------------------------------------

def _on_grid(value, step, low, high):
    """Nearest grid value, moved inward when rounding leaves the box."""
    rounded = round(value / step) * step
    if rounded < low:
        rounded = math.ceil(low / step - 1e-9) * step
    if rounded > high:
        rounded = math.floor(high / step + 1e-9) * step
    return round(rounded, 12)


def to_grid(design, lower, upper):
    bounds = dict(zip(bench.VARIABLES, zip(lower, upper)))

    def finger(total, fingers, name):
        low, high = bounds[name]
        return fingers * _on_grid(total / fingers, GRID, low / fingers, high / fingers)

    return dataclasses.replace(
        design,
        pair_w=finger(design.pair_w, design.pair_nf, "pair_w"),
        pair_l=_on_grid(design.pair_l, GRID, *bounds["pair_l"]),
        res_l=_on_grid(design.res_l, cell.RES_SEGMENTS * GRID, *bounds["res_l"]),
        itail=_on_grid(design.itail, CURRENT_GRID, *bounds["itail"]),
        load_w=finger(design.load_w, design.load_nf, "load_w"),
        load_l=_on_grid(design.load_l, GRID, *bounds["load_l"]),
        tail_w=round(design.tail_w / design.tail_nf, 2) * design.tail_nf,
        tail_l=round(design.tail_l, 2))


def check_bins(design, centre):
    pairs = [(design.pair_w, centre.pair_w, firstorder.WIDTH_EDGES[firstorder.LVT]),
             (design.pair_l, centre.pair_l, firstorder.LENGTH_EDGES),
             (design.load_w, centre.load_w, firstorder.WIDTH_EDGES[firstorder.LOAD]),
             (design.load_l, centre.load_l, firstorder.LOAD_LENGTH_EDGES)]
    for value, reference, edges in pairs:
        if firstorder.bin_of(value, edges) != firstorder.bin_of(reference, edges):
            raise firstorder.DesignError(f"{value} left the model bin of {reference}")


# ---- main ------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m flow.size",
                                     description="Size the transconductor ota.")
    parser.add_argument("--workers", type=int, default=8,
                        help="parallel ngspice processes, one thread each (default 8)")
    parser.add_argument("--runs", type=int, default=RUNS,
                        help=f"experiment size, at most {RUNS} (default {RUNS})")
    parser.add_argument("--seed", type=int, default=SEED,
                        help="seed of the interior and out-of-sample points")
    parser.add_argument("--go-max", type=float, default=firstorder.Targets.go * 1e6,
                        help="bound on the output conductance of one output at 200 kHz "
                             "in uS, scaled with Gm at 50 kHz (default: the 0.05 uS target)")
    parser.add_argument("--offset-max", type=float,
                        default=firstorder.Targets.offset * 1e3,
                        help="bound on the input offset sigma of one cell at 200 kHz in mV "
                             "(default: the 1.5 mV target)")
    parser.add_argument("--offset-max-50", type=float, default=None,
                        help="bound on the input offset sigma of one cell at 50 kHz in mV "
                             "(default: the 200 kHz bound)")
    parser.add_argument("--pole-share", type=float, default=firstorder.Targets.pole_share,
                        help="VCMFB pole floor as a share of the reference load's pole "
                             "(default 1), which leaves the loads more area where lower")
    parser.add_argument("--report", default=str(spice.ROOT / "flow" / "size_report.md"),
                        help="report path")
    parser.add_argument("--cell", default=str(CELL),
                        help="path of the ota subcircuit that the flow writes and "
                             "simulates (default cells/ota.spice)")
    args = parser.parse_args(argv)
    if args.offset_max_50 is None:
        args.offset_max_50 = args.offset_max
    if not 1 <= args.workers <= 8:
        parser.error("--workers must be 1 to 8")
    if not 34 <= args.runs <= RUNS:
        parser.error(f"--runs must be 34 to {RUNS}")
    if not args.go_max > 0:
        parser.error("--go-max must be positive")
    if not (args.offset_max > 0 and args.offset_max_50 > 0):
        parser.error("--offset-max and --offset-max-50 must be positive")
    if not 0 < args.pole_share <= 1:
        parser.error("--pole-share must lie above 0 and at most 1")
    return args


def command_line(args):
    """The options that decide the result; the worker count does not."""
    words = ["python3 -m flow.size"]
    if args.go_max != firstorder.Targets.go * 1e6:
        words.append(f"--go-max {args.go_max:g}")
    if args.offset_max != firstorder.Targets.offset * 1e3:
        words.append(f"--offset-max {args.offset_max:g}")
    if args.offset_max_50 != args.offset_max:
        words.append(f"--offset-max-50 {args.offset_max_50:g}")
    if args.pole_share != firstorder.Targets.pole_share:
        words.append(f"--pole-share {args.pole_share:g}")
    if args.runs != RUNS:
        words.append(f"--runs {args.runs}")
    if args.seed != SEED:
        words.append(f"--seed {args.seed}")
    return " ".join(words)


def _pair_jobs(design, name, **options):
    return [lambda folder: bench.simulate(design, folder, name, **options),
            lambda folder: bench.simulate(design, folder, f"{name}_ss", corner="ss_high",
                                          **options)]


def _finish(design, typical, slow, coefficients):
    """Offset parts and the slow VSG of a point simulated in both modes."""
    both_modes(typical, "typical run")
    both_modes(slow, "slow run")
    for mode in bench.MODES:
        typical[mode]["offset_parts"] = bench.offset_from_run(design, typical[mode],
                                                              coefficients)
        typical[mode]["offset"] = typical[mode]["offset_parts"]["total"]
        typical[mode]["vsg_ss"] = slow[mode]["vsg"]


def main(argv=None):
    args = parse(argv)
    start = time.monotonic()
    targets = firstorder.Targets(pole_share=args.pole_share)
    go_max = args.go_max * 1e-6
    offset_max = args.offset_max * 1e-3
    offset_max_50 = args.offset_max_50 * 1e-3

    table_set = tables.load_tables(args.workers)
    coefficients = spice.mismatch_coefficients()
    reference, reference_slow = spice.run_pool(_pair_jobs(REFERENCE, "reference"),
                                               args.workers, "worker")
    _finish(REFERENCE, reference, reference_slow, coefficients)
    floor = reference["bw200"]
    diode = floor["devices"]["xld"]
    print(f"reference: VCMFB pole {floor['pole'] * 1e-6:.3f} MHz, load VSG at ss "
          f"{floor['vsg_ss']:.3f} V, offset sigma "
          f"{floor['offset'] * 1e3:.3f} mV at 200 kHz, "
          f"{reference['bw50']['offset'] * 1e3:.3f} mV at 50 kHz")

    first = firstorder.design(table_set, coefficients, diode["gm"] / diode["cgg"], targets)
    centre = first.design
    print(f"first-order point: pair {centre.pair_w:.2f}/{centre.pair_l:.2f} um, "
          f"table gm/ID {first.table_gm_id:.2f} /V, R half l {centre.res_l:.2f} um, "
          f"Itail {centre.itail * 1e6:.3f} uA, load unit {centre.load_w:.2f}/"
          f"{centre.load_l:.2f} um at gm/ID {first.load['gm_id']:.2f} /V")

    coded, checks = experiment_points(args.runs, args.seed)
    samples, validation = run_samples(centre, coded, checks, args.workers, coefficients)
    kept, fits = fit_figures(samples)
    checked, out_of_sample = validation_errors(fits, validation)
    errors = tightening(fits, out_of_sample)
    print(f"experiment: {len(samples)} runs, {len(samples) - len(kept)} discarded "
          f"for saturation; {len(checked)} of {len(validation)} check points kept")
    for mode, figures in fits.items():
        for figure, fit in figures.items():
            print(f"fit {figure} at {bench.MODE_NAMES[mode]}: mean error "
                  f"{fit.mean_error:.2%}, max {fit.max_error:.2%}, out of sample mean "
                  f"{out_of_sample[mode][figure][0]:.2%}, "
                  f"max {out_of_sample[mode][figure][1]:.2%}")

    lower = centre.vector() * (1 - experiment.SPAN)
    upper = centre.vector() * (1 + experiment.SPAN)
    pole_min = floor["pole"] * targets.pole_share
    constraints = program(fits, errors, targets, go_max, offset_max, offset_max_50, pole_min)
    objective = monomial.Monomial.variable(bench.VARIABLES.index("itail"),
                                           len(bench.VARIABLES))
    try:
        solution = monomial.solve(objective, constraints, lower, upper,
                                  centre=centre.vector(), tolerance=TOLERANCE)
    except monomial.InfeasibleError as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    print(f"linprog: status {solution.status} ({solution.message}), "
          f"Itail {solution.objective * 1e6:.4f} uA")

    chosen = to_grid(centre.with_vector(solution.x), lower, upper)
    check_bins(chosen, centre)
    cell.write(chosen, args.cell)
    cmfb_path = cell.write_cmfb(chosen, Path(args.cell).with_name(f"{cell.CMFB_NAME}.spice"))
    typical, slow = spice.run_pool(_pair_jobs(chosen, "chosen", cell_path=args.cell),
                                   args.workers, "worker")
    _finish(chosen, typical, slow, coefficients)

    centre_run = samples[int(np.flatnonzero(np.all(coded == 0, axis=1))[0])]
    bounds = mode_bounds(targets, go_max, offset_max, offset_max_50, pole_min)
    study = offset_study(fits, errors, targets, go_max, offset_max, offset_max_50,
                         pole_min, lower, upper)
    text = report.render(
        targets=targets, bounds=bounds, go_max=go_max, offset_max=offset_max, offset_max_50=offset_max_50,
        coefficients=coefficients, first=first,
        reference=reference, reference_slow=reference_slow, centre_run=centre_run,
        coded=coded, samples=samples, kept=kept, validation=validation, checked=checked,
        fits=fits, out_of_sample=out_of_sample, errors=errors, constraints=constraints,
        solution=solution, lower=lower, upper=upper, chosen=chosen, typical=typical,
        slow=slow, study=study, seed=args.seed, tolerance=TOLERANCE,
        command=command_line(args))
    with open(args.report, "w") as handle:
        handle.write(text)
    for mode in bench.MODES:
        result = typical[mode]
        print(f"chosen point at {bench.MODE_NAMES[mode]}: Gm {result['gm'] * 1e6:.3f} uS, "
              f"go {result['go'] * 1e6:.4f} uS, |g3/g1| {result['g3_g1']:.4f} /V^2, "
              f"noise {result['noise'] * 1e9:.2f} nV/rtHz, offset "
              f"{result['offset'] * 1e3:.3f} mV, VCMFB pole {result['pole'] * 1e-6:.3f} MHz, "
              f"load VSG at ss {result['vsg_ss']:.3f} V")
    print(f"{args.cell}, {cmfb_path} and {args.report} written after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

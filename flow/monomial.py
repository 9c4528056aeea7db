# -----------------------------------------------------------------------------
# monomial.py
# Monomial fits and geometric programs in log space
# -----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy.optimize import linprog


class FitError(RuntimeError):
    pass


class InfeasibleError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Monomial:
    """y = coefficient * prod(x_i ** exponents_i)."""

    coefficient: float
    exponents: tuple

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        return self.coefficient * np.prod(x ** np.asarray(self.exponents), axis=-1)

    def __mul__(self, other):
        return Monomial(self.coefficient * other.coefficient,
                        tuple(np.add(self.exponents, other.exponents)))

    def __pow__(self, power):
        return Monomial(self.coefficient ** power,
                        tuple(np.multiply(self.exponents, power)))

    @classmethod
    def variable(cls, index, count):
        exponents = np.zeros(count)
        exponents[index] = 1
        return cls(1.0, tuple(exponents))


@dataclasses.dataclass(frozen=True)
class Fit:
    monomial: Monomial
    mean_error: float
    max_error: float
    samples: int


def relative_errors(monomial, x, y):
    """Mean and largest abs(fit - y) / y over samples the fit may not have seen."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 2 or y.shape != (x.shape[0],) or len(y) == 0:
        raise FitError(f"shapes {x.shape} and {y.shape} do not match")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(y <= 0):
        raise FitError("non-finite or non-positive sample")
    error = np.abs(monomial(x) - y) / y
    return float(error.mean()), float(error.max())


def fit_monomial(x, y):
    """Least squares of log y on log x, with relative errors on the samples."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 2 or y.shape != (x.shape[0],):
        raise FitError(f"shapes {x.shape} and {y.shape} do not match")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("non-finite sample")
    if np.any(x <= 0) or np.any(y <= 0):
        raise FitError("a monomial needs positive samples")
    count, factors = x.shape
    if count < factors + 2:
        raise FitError(f"{count} samples cannot fit {factors + 1} terms")

    basis = np.column_stack([np.ones(count), np.log(x)])
    if np.linalg.matrix_rank(basis) < factors + 1:
        raise FitError("samples do not span every variable")
    solution, *_ = np.linalg.lstsq(basis, np.log(y), rcond=None)
    monomial = Monomial(float(np.exp(solution[0])), tuple(float(a) for a in solution[1:]))
    error = np.abs(monomial(x) - y) / y
    return Fit(monomial, float(error.mean()), float(error.max()), count)


@dataclasses.dataclass(frozen=True)
class Constraint:
    name: str
    monomial: Monomial
    sense: str
    bound: float
    target: float = None

    def log_row(self):
        """Row a and limit b of a . log(x) <= b."""
        exponents = np.asarray(self.monomial.exponents, dtype=float)
        limit = np.log(self.bound) - np.log(self.monomial.coefficient)
        if self.sense == "<=":
            return exponents, limit
        if self.sense == ">=":
            return -exponents, -limit
        raise ValueError(f"unknown sense {self.sense}")


@dataclasses.dataclass(frozen=True)
class Solution:
    x: np.ndarray
    objective: float
    least: float
    status: int
    message: str
    iterations: int


def _box_extreme(row, lower, upper):
    """Smallest a . log(x) inside the box."""
    return float(np.sum(np.minimum(row * np.log(lower), row * np.log(upper))))


def box_range(monomial, lower, upper):
    """Smallest and largest value of a monomial inside the box."""
    row = np.asarray(monomial.exponents, dtype=float)
    low = _box_extreme(row, np.asarray(lower, float), np.asarray(upper, float))
    high = -_box_extreme(-row, np.asarray(lower, float), np.asarray(upper, float))
    return monomial.coefficient * np.exp(low), monomial.coefficient * np.exp(high)


def _reach_with_others(constraints, a_ub, b_ub, bounds):
    """Best value of each constraint's monomial while all the others hold."""
    lines = []
    for index, constraint in enumerate(constraints):
        others = [row for row in range(len(b_ub)) if row != index]
        result = linprog(a_ub[index], A_ub=a_ub[others] if others else None,
                         b_ub=b_ub[others] if others else None, bounds=bounds,
                         method="highs")
        if result.status != 0:
            continue
        value = np.exp(float(np.asarray(constraint.monomial.exponents) @ result.x))
        reach = constraint.monomial.coefficient * value
        target = constraint.bound if constraint.target is None else constraint.target
        lines.append(f"with the others held, {constraint.name} reaches at best {reach:.4g} "
                     f"against {constraint.sense} {target:.4g} (bound {constraint.bound:.4g})")
    return lines


def solve(objective, constraints, lower, upper, centre=None, tolerance=0.0):
    """Minimise a monomial over monomial constraints inside a box.

    The log of every monomial is linear in log(x), so the program is an LP.
    With a centre, a second LP returns the point nearest the centre (in the sum
    of log distances) among those whose objective is within the relative
    tolerance of the least. A plain LP drives every variable with a tiny fitted
    exponent to a box edge, for a gain far below the error of the fits.
    """
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    if np.any(lower <= 0) or np.any(lower > upper):
        raise ValueError("box bounds must be positive and ordered")
    count = len(lower)
    rows, limits = zip(*(constraint.log_row() for constraint in constraints)) \
        if constraints else ((), ())
    a_ub = np.array(rows, dtype=float).reshape(-1, count)
    b_ub = np.array(limits, dtype=float)
    bounds = list(zip(np.log(lower), np.log(upper)))
    cost = np.asarray(objective.exponents, dtype=float)

    first = linprog(cost, A_ub=a_ub if len(b_ub) else None,
                    b_ub=b_ub if len(b_ub) else None, bounds=bounds, method="highs")
    if first.status == 2:
        lines = []
        for constraint, row, limit in zip(constraints, a_ub, b_ub):
            if _box_extreme(row, lower, upper) > limit:
                low, high = box_range(constraint.monomial, lower, upper)
                reach = low if constraint.sense == "<=" else high
                target = constraint.bound if constraint.target is None else constraint.target
                lines.append(f"{constraint.name} {constraint.sense} {target:.4g} "
                             f"cannot hold anywhere in the box (best {reach:.4g})")
        if not lines:
            lines.append("every constraint can hold alone, but not all together")
        lines += _reach_with_others(constraints, a_ub, b_ub, bounds)
        raise InfeasibleError("geometric program is infeasible: " + "; ".join(lines))
    if first.status != 0:
        raise RuntimeError(f"linprog failed: status {first.status}, {first.message}")
    best = float(cost @ first.x)

    if centre is None:
        z = first.x
        result = first
    else:
        # Second stage: hold the optimum, minimise the distance to the centre.
        origin = np.log(np.asarray(centre, dtype=float))
        eye = np.eye(count)
        tie = math.log1p(tolerance) + 1e-9 * max(1.0, abs(best))
        a_two = [np.hstack([a_ub, np.zeros((len(b_ub), count))]),
                 np.hstack([cost, np.zeros(count)])[None, :],
                 np.hstack([eye, -eye]), np.hstack([-eye, -eye])]
        b_two = [b_ub, [best + tie], origin, -origin]
        second = linprog(np.hstack([np.zeros(count), np.ones(count)]),
                         A_ub=np.vstack(a_two), b_ub=np.hstack(b_two),
                         bounds=bounds + [(0, None)] * count, method="highs")
        if second.status != 0:
            raise RuntimeError(f"linprog second stage failed: {second.message}")
        z = second.x[:count]
        result = second

    x = np.clip(np.exp(z), lower, upper)
    least = objective.coefficient * math.exp(best)
    return Solution(x, float(objective(x)), float(least), int(first.status),
                    str(first.message),
                    int(first.nit + (result.nit if result is not first else 0)))

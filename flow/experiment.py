# -----------------------------------------------------------------------------
# experiment.py
# Designed experiment around the first-order point
# -----------------------------------------------------------------------------

import itertools

import numpy as np

SPAN = 0.10


def half_fraction(factors):
    """Two-level 2^(k-1) fraction, last column the product of the others.

    The defining relation holds all factors, so the fraction has resolution k
    and is an orthogonal array of strength k - 1.
    """
    if factors < 3:
        raise ValueError("a half fraction needs at least three factors")
    base = np.array(list(itertools.product((-1.0, 1.0), repeat=factors - 1)))
    return np.column_stack([base, np.prod(base, axis=1)])


def latin_hypercube(count, factors, seed):
    """Stratified interior points in [-1, 1], one per stratum in every factor.

    seed is an integer or a sequence of integers, as numpy's default_rng takes.
    """
    generator = np.random.default_rng(seed)
    points = np.empty((count, factors))
    for column in range(factors):
        strata = generator.permutation(count)
        points[:, column] = (strata + generator.random(count)) / count
    return 2 * points - 1


def coded_design(factors, runs, seed):
    """Half fraction on the box faces, the centre, interior points to fill."""
    corners = half_fraction(factors)
    fill = runs - len(corners) - 1
    if fill < 0:
        raise ValueError(f"{runs} runs cannot hold the {len(corners)}-run fraction "
                         "and the centre")
    parts = [corners, np.zeros((1, factors))]
    if fill:
        parts.append(latin_hypercube(fill, factors, seed))
    return np.vstack(parts)


def validation_design(factors, count, seed):
    """Interior points for the out-of-sample errors.

    They come from a second stream of the experiment's seed, so that they
    differ from its Latin hypercube and still follow the seed.
    """
    return latin_hypercube(count, factors, [seed, 1])


def decode(coded, centre, span=SPAN):
    return np.asarray(centre, dtype=float) * (1 + span * np.asarray(coded, dtype=float))

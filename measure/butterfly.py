"""Butterfly read noise margin of the 6T cell.

    read_noise_margin(x1, y1, x2, y2) -> float
    read_noise_margin_lobes(x1, y1, x2, y2) -> tuple[float, float]

Curve 1 is the forced q (x1) against the measured qb (y1), and curve 2 the
forced qb (x2) against the measured q (y2), each as its DC sweep wrote it.
Results are square sides in volts.
"""

import math

import numpy as np

from measure import MeasureError

MINIMUM_POINTS = 10

# Separations below a microvolt are taken as touching, because wrdata prints
# about seven decimals and the curves meet that closely near the rails.
TOUCHING = 1e-6


def _curve(name, sweep, response):
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.ndim != 1 or sweep.shape != response.shape:
        raise MeasureError(f"{name}: sweep has {sweep.size} points but the response {response.size}")
    if sweep.size < MINIMUM_POINTS:
        raise MeasureError(f"{name}: {sweep.size} points, at least {MINIMUM_POINTS} are needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise MeasureError(f"{name}: holds nan or inf")
    return sweep, response


def _rotated(name, q, qb):
    """Curve in axes turned by 45 degrees: u along q - qb, w along q + qb, u increasing."""
    u = (q - qb) / math.sqrt(2)
    w = (q + qb) / math.sqrt(2)
    steps = np.diff(u)
    if np.all(steps < 0):
        return u[::-1], w[::-1]
    if not np.all(steps > 0):
        raise MeasureError(f"{name} is not a falling transfer curve swept in order")
    return u, w


def read_noise_margin_lobes(x1, y1, x2, y2):
    """Largest squares of both eyes: (q low, q high). Both are 0 for a monostable cell."""
    q1, qb1 = _curve("curve 1", x1, y1)
    qb2, q2 = _curve("curve 2", x2, y2)
    u1, w1 = _rotated("curve 1", q1, qb1)
    u2, w2 = _rotated("curve 2", q2, qb2)

    # Separation along every 45 degree line that meets both curves
    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if high <= low:
        raise MeasureError("the two curves share no 45 degree line, so they form no butterfly")
    u = np.union1d(u1, u2)
    u = u[(u >= low) & (u <= high)]
    separation = np.interp(u, u1, w1) - np.interp(u, u2, w2)

    # Curve 1 lies above curve 2 in the q-low eye and below it in the q-high
    # eye, so the metastable point is where the separation turns from
    # positive to negative. The slivers beyond the stable points have the
    # opposite signs and are left out.
    side = np.where(np.abs(separation) < TOUCHING, 0.0, np.sign(separation))
    placed = np.flatnonzero(side)
    sides = side[placed]
    metastable = np.flatnonzero((sides[:-1] > 0) & (sides[1:] < 0))
    if metastable.size == 0:
        return 0.0, 0.0

    # The diagonal of the largest square in an eye runs along a 45 degree
    # line from one curve to the other (Seevinck, List and Lohstroh, IEEE
    # JSSC, 1987), so the side is the largest separation over sqrt(2).
    low_eye = separation[: placed[metastable[-1]] + 1].max()
    high_eye = -separation[placed[metastable[0] + 1]:].min()
    return float(low_eye / math.sqrt(2)), float(high_eye / math.sqrt(2))


def read_noise_margin(x1, y1, x2, y2):
    """Read noise margin in volts: the side of the square in the smaller eye."""
    return min(read_noise_margin_lobes(x1, y1, x2, y2))

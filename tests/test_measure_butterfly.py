import numpy as np
import pytest

from measure import MeasureError
from measure.butterfly import read_noise_margin, read_noise_margin_lobes

VDD = 1.2


def step_inverter(x, threshold, low):
    """Ideal inverter, read-disturbed low level, switching over 1 mV at threshold."""
    return np.interp(x, [0.0, threshold - 0.0005, threshold + 0.0005, VDD], [VDD, VDD, low, low])


def smooth_inverter(x, threshold, gain, low):
    return low + (VDD - low) * 0.5 * (1.0 - np.tanh(gain * (x - threshold)))


def largest_square(inside):
    """Largest axis-parallel square within inside(x, y), searched on a grid of lower-left corners that narrows
    around the best so far, with the side found by bisection and every square checked along its four edges."""
    edge = np.linspace(0.0, 1.0, 17)
    centre = np.array([VDD / 2, VDD / 2])
    span = VDD
    for _ in range(5):
        axes = centre[:, None] + np.linspace(-span / 2, span / 2, 25)
        a, b = (corner.ravel()[:, None] for corner in np.meshgrid(axes[0], axes[1]))
        fitting = np.zeros_like(a)
        failing = np.full_like(a, VDD)
        for _ in range(18):
            side = (fitting + failing) / 2
            along = side * edge
            xs = np.hstack([a + along, a + along, a + 0 * along, a + side + 0 * along])
            ys = np.hstack([b + 0 * along, b + side + 0 * along, b + along, b + along])
            fits = inside(xs, ys).all(axis=1, keepdims=True)
            fitting = np.where(fits, side, fitting)
            failing = np.where(fits, failing, side)
        best = np.argmax(fitting)
        centre = np.array([a[best, 0], b[best, 0]])
        span /= 4
    return fitting[best, 0]


def test_ideal_inverters_known_squares():
    x = np.linspace(0.0, VDD, 1201)
    qb = step_inverter(x, 0.55, 0.10)
    q = step_inverter(x, 0.65, 0.15)

    # q-low eye: q from 0.15 to 0.55, qb from 0.65 to 1.2; q-high eye: q from 0.55 to 1.2, qb from 0.1 to 0.65
    assert read_noise_margin_lobes(x, qb, x, q) == pytest.approx((0.40, 0.55), abs=2e-3)
    assert read_noise_margin(x, qb, x, q) == pytest.approx(0.40, abs=2e-3)


def test_swapped_curves_and_sweep_direction_agree():
    x = np.linspace(0.0, VDD, 1201)
    qb = step_inverter(x, 0.55, 0.10)
    q = step_inverter(x, 0.65, 0.15)
    low_eye, high_eye = read_noise_margin_lobes(x, qb, x, q)

    assert read_noise_margin_lobes(x, q, x, qb) == (high_eye, low_eye)
    assert read_noise_margin_lobes(x[::-1], qb[::-1], x, q) == pytest.approx((low_eye, high_eye), abs=1e-12)
    assert read_noise_margin(x, q, x, qb) == read_noise_margin(x, qb, x, q) == low_eye


def test_smooth_inverters_against_brute_force():
    def first(x):
        return smooth_inverter(x, 0.50, 10.0, 0.10)

    def second(y):
        return smooth_inverter(y, 0.62, 8.0, 0.16)

    x = np.linspace(0.0, VDD, 241)
    low_eye, high_eye = read_noise_margin_lobes(x, first(x), x, second(x))

    def in_box(x, y):
        return (x >= 0) & (x <= VDD) & (y >= 0) & (y <= VDD)

    assert low_eye == pytest.approx(largest_square(lambda x, y: in_box(x, y) & (y <= first(x)) & (x >= second(y))),
                                    abs=5e-4)
    assert high_eye == pytest.approx(largest_square(lambda x, y: in_box(x, y) & (y >= first(x)) & (x <= second(y))),
                                     abs=5e-4)
    assert 0.2 < low_eye < high_eye - 0.1


def test_monostable_cell_has_no_margin():
    x = np.linspace(0.0, VDD, 241)
    qb = smooth_inverter(x, 0.6, 10.0, 0.0)
    q = smooth_inverter(x, 0.6, 10.0, 0.7)
    assert read_noise_margin(x, qb, x, q) == 0.0
    assert read_noise_margin(x, q, x, qb) == 0.0


def test_bad_curves_raise():
    x = np.linspace(0.0, VDD, 50)
    y = smooth_inverter(x, 0.6, 10.0, 0.1)
    with pytest.raises(MeasureError, match="curve 2: sweep has 50 points but the response 49"):
        read_noise_margin(x, y, x, y[:-1])
    with pytest.raises(MeasureError, match="at least 10"):
        read_noise_margin(x[:9], y[:9], x, y)
    with pytest.raises(MeasureError, match="nan"):
        read_noise_margin(x, np.where(x > 0.5, np.nan, y), x, y)
    with pytest.raises(MeasureError, match="not a falling transfer curve"):
        read_noise_margin(x, VDD - y, x, y)

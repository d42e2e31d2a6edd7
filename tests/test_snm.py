"""snm.py: butterfly SNM on curves with known squares, skewed and monostable pairs."""

import math
import os

import numpy as np
import pytest

from una.errors import UnaError
from una.snm import MIN_POINTS, butterfly, read_table

V = 0.45
X = np.linspace(0.0, V, 901)
CASES = os.path.join(os.path.dirname(__file__), "cases")


def pwl(x, a, b, lo=0.0, hi=V):
    """An ideal inverter: hi below a, lo above b, a straight fall between."""
    return np.interp(x, [a, b], [hi, lo])


def tanh_inv(x, vm, gain):
    return V / 2 * (1 - np.tanh(gain * (x - vm) / V))


def square_reference(fa, fb, ymin, ymax, n=4001):
    """Largest square in the upper-left lobe by an independent scan: its lower-left
    corner on mirrored B at (fb(y0), y0), its side by bisection against A (the
    upper-right corner must stay under A). Scans y0 over [ymin, ymax]."""
    best = 0.0
    for y0 in np.linspace(ymin, ymax, n):
        x0 = fb(y0)
        lo, hi = 0.0, V
        if y0 > fa(x0):
            continue
        for _ in range(60):
            s = (lo + hi) / 2
            if y0 + s <= fa(x0 + s):
                lo = s
            else:
                hi = s
        best = max(best, lo)
    return best


def test_step_like_pwl_pair_hand_value():
    # Symmetric ideal inverters falling from 0.15 to 0.30 V: the square's lower-left
    # corner sits on B's knee (0, 0.30), its upper-right on A's knee (0.15, 0.45):
    # side 0.15 V in each lobe (by hand).
    r = butterfly(X, pwl(X, 0.15, 0.30), X, pwl(X, 0.15, 0.30))
    assert r.lobe1 == pytest.approx(0.15, abs=1e-9)
    assert r.lobe2 == pytest.approx(0.15, abs=1e-9)
    assert r.snm == pytest.approx(0.15, abs=1e-9)


def test_ideal_step_gives_half_supply():
    # Steps at V/2 (sampled at 0.5 mV, so the fall spans one sample each side).
    r = butterfly(X, pwl(X, V / 2 - 1e-4, V / 2 + 1e-4), X, pwl(X, V / 2 - 1e-4, V / 2 + 1e-4))
    assert r.snm == pytest.approx(V / 2, abs=6e-4)


def test_tanh_pair_against_independent_scan():
    g = 12.0
    fa = lambda x: float(tanh_inv(x, V / 2, g))  # noqa: E731
    r = butterfly(X, tanh_inv(X, V / 2, g), X, tanh_inv(X, V / 2, g))
    ref = square_reference(fa, fa, V / 2, V)
    assert r.lobe1 == pytest.approx(ref, abs=2e-4)
    assert r.lobe2 == pytest.approx(r.lobe1, abs=1e-6)  # symmetric pair
    assert 0.05 < r.snm < V / 2


def test_skewed_pair():
    # A trips low (0.18 V), B trips high (0.26 V): the upper-left lobe (A high, B
    # low) shrinks, the lower-right one grows.
    g = 12.0
    ya, yb = tanh_inv(X, 0.18, g), tanh_inv(X, 0.26, g)
    r = butterfly(X, ya, X, yb)
    fa = lambda x: float(tanh_inv(x, 0.18, g))  # noqa: E731
    fb = lambda y: float(tanh_inv(y, 0.26, g))  # noqa: E731
    assert r.lobe1 == pytest.approx(square_reference(fa, fb, 0.18, V), abs=2e-4)
    # Swapping the inverters mirrors the butterfly: the lobes swap.
    s = butterfly(X, yb, X, ya)
    assert s.lobe1 == pytest.approx(r.lobe2, abs=1e-6)
    assert s.lobe2 == pytest.approx(r.lobe1, abs=1e-6)
    assert r.lobe1 < r.lobe2 and r.snm == r.lobe1


def test_skewed_pwl_hand_value():
    # A falls over 0.10..0.20 V, B over 0.20..0.30 V. Upper-left lobe: lower-left
    # corner on B's knee (0, 0.30), upper-right on A's flat top at (0.15, 0.45),
    # which A reaches only up to x = 0.10: the corner lands on A's fall where
    # y = 0.45 - 4.5 (x - 0.10) and y = x + 0.30, so x = 0.6/5.5 + ... solved below.
    ya, yb = pwl(X, 0.10, 0.20), pwl(X, 0.20, 0.30)
    r = butterfly(X, ya, X, yb)
    # Upper-right corner on A's fall: x + 0.30 = 0.45 - 4.5 (x - 0.10) -> x = 0.6 / 5.5.
    assert r.lobe1 == pytest.approx(0.6 / 5.5, abs=1e-9)
    fa = lambda x: float(pwl(x, 0.10, 0.20))  # noqa: E731
    fb = lambda y: float(pwl(y, 0.20, 0.30))  # noqa: E731
    assert r.lobe1 == pytest.approx(square_reference(fa, fb, 0.2, V), abs=1e-4)


def test_monostable_read_like_pair_is_negative():
    # A's low level is lifted to 0.20 V (a read that fights the pull-down) while B
    # trips at 0.15 V: A never goes below B's trip, the lower-right stable point is
    # gone. The lobe that is missing is short by 0.20 - 0.15 V (by hand).
    ya = pwl(X, 0.2, 0.2005, lo=0.20)
    yb = pwl(X, 0.15, 0.1505)
    r = butterfly(X, ya, X, yb)
    assert r.snm <= 0
    assert r.lobe2 == pytest.approx(-(0.20 - 0.15), abs=1e-3)
    assert r.lobe1 > 0.1  # the eye that survives (meaningless for the cell)


def test_monostable_tails_never_count():
    # A's high level (0.25 V) stays under B's fall (0.28..0.32 V): the upper-left
    # stable point is gone, and both curves have long tails where squares fit. The
    # missing lobe needs a shift s along the diagonal until A's knee (0.10 + s,
    # 0.25 + s) passes B's fall, x = 11.25 (0.32 - y): s = 0.6875 / 12.25 (by hand).
    ya, yb = pwl(X, 0.10, 0.20, hi=0.25), pwl(X, 0.28, 0.32)
    r = butterfly(X, ya, X, yb)
    assert r.lobe1 == pytest.approx(-0.6875 / 12.25, abs=1e-6)
    assert r.snm == r.lobe1 < 0
    m = butterfly(X, yb, X, ya)  # the mirror image: the other lobe is missing
    assert m.lobe2 == pytest.approx(r.lobe1, abs=1e-9) and m.snm < 0


def test_skew_through_monostability_tanh():
    # A's trip point moves toward 0 V: the upper-left lobe closes and goes negative.
    yb = tanh_inv(X, 0.30, 10.0)
    snms = [butterfly(X, tanh_inv(X, vm, 10.0), X, yb).snm for vm in (0.08, 0.06, 0.04, 0.02)]
    assert snms == sorted(snms, reverse=True)
    assert snms[1] > 0 > snms[2]
    assert all(abs(a - b) < 0.04 for a, b in zip(snms, snms[1:]))


def test_low_gain_pair_is_monostable():
    ya = tanh_inv(X, V / 2, 1.5)  # loop gain below 1
    r = butterfly(X, ya, X, ya)
    assert r.snm <= 0


def test_margin_is_continuous_through_monostability():
    # Lift A's low level step by step: the lower-right lobe shrinks to 0 and then
    # goes negative, without a jump.
    yb = pwl(X, 0.15, 0.30)
    prev = None
    for lo in np.linspace(0.0, 0.25, 26):
        r = butterfly(X, pwl(X, 0.15, 0.30, lo=lo), X, yb)
        if prev is not None:
            assert r.lobe2 <= prev + 1e-9
            assert prev - r.lobe2 < 0.02
        prev = r.lobe2
    assert prev < 0


def test_decreasing_sweep_is_accepted():
    r1 = butterfly(X, pwl(X, 0.15, 0.30), X, pwl(X, 0.15, 0.30))
    r2 = butterfly(X[::-1], pwl(X, 0.15, 0.30)[::-1], X, pwl(X, 0.15, 0.30))
    assert r1 == r2


def test_recorded_hold_and_read_curves():
    hold, _ = read_table(os.path.join(CASES, "butterfly_hold_tt.txt"))
    read, _ = read_table(os.path.join(CASES, "butterfly_read_tt.txt"))
    h = butterfly(hold[:, 0], hold[:, 1], hold[:, 2], hold[:, 3])
    r = butterfly(read[:, 0], read[:, 1], read[:, 2], read[:, 3])
    # Hold: two nearly equal lobes; read (WL on, BL at vdd): the lobe where Q = 0
    # fights the access NMOS shrinks.
    assert h.lobe1 == pytest.approx(h.lobe2, rel=0.05)
    assert 0.1 < h.snm < V / 2
    assert 0.05 < r.snm < h.snm
    fa = lambda x: float(np.interp(x, hold[:, 0], hold[:, 1]))  # noqa: E731
    fb = lambda y: float(np.interp(y, hold[:, 2], hold[:, 3]))  # noqa: E731
    assert h.lobe1 == pytest.approx(square_reference(fa, fb, V / 2, V), abs=5e-4)


# ---------------------------------------------------------------- errors

@pytest.mark.parametrize("args,match", [
    ((X, X[:-1], X, X), "inputs but"),
    ((X[:MIN_POINTS - 1], X[:MIN_POINTS - 1], X, X), "at least"),
    ((np.r_[X[:10], X[5]], np.r_[X[:10], X[5]], X, X), "monotonic"),
])
def test_shape_errors(args, match):
    with pytest.raises(UnaError, match=match):
        butterfly(*args)


def test_non_monotonic_sweep():
    x = X.copy()
    x[100], x[101] = x[101], x[100]
    with pytest.raises(UnaError, match="monotonic"):
        butterfly(x, pwl(X, 0.15, 0.3), X, pwl(X, 0.15, 0.3))
    x = X.copy()
    x[200] = x[199]
    with pytest.raises(UnaError, match="monotonic"):
        butterfly(X, pwl(X, 0.15, 0.3), x, pwl(X, 0.15, 0.3))


@pytest.mark.parametrize("where", ["xa", "ya", "xb", "yb"])
def test_nan(where):
    arrays = {"xa": X.copy(), "ya": pwl(X, 0.15, 0.3), "xb": X.copy(), "yb": pwl(X, 0.15, 0.3)}
    arrays[where][300] = math.nan
    with pytest.raises(UnaError, match="NaN"):
        butterfly(arrays["xa"], arrays["ya"], arrays["xb"], arrays["yb"])


def test_rising_curve_is_no_inverter():
    with pytest.raises(UnaError, match="not an inverter"):
        butterfly(X, X * 1.5, X, pwl(X, 0.15, 0.3))


def test_curves_that_never_meet():
    # B swept over a range that A's output never reaches: no common 45-degree line.
    xb = np.linspace(2.0, 3.0, 50)
    with pytest.raises(UnaError):
        butterfly(X, pwl(X, 0.15, 0.3), xb, 3.0 - xb)


def test_read_table_errors(tmp_path):
    p = tmp_path / "t.txt"
    for text, says in (("0 1 0 1\n\n1 0 1 0\n", "more than one block"), ("0 1 0 1\n1 0 1\n", "columns"),
                       ("0 1 0 1\n1 x 1 0\n", "no number"), ("# only a comment\n", "no data")):
        p.write_text(text)
        with pytest.raises(UnaError, match=says):
            read_table(str(p))
    with pytest.raises(UnaError, match="cannot read"):
        read_table(str(tmp_path / "none.txt"))
    p.write_text("v-sweep v(q) v-sweep v(qb)\n0 1 0 1\n1 0 1 0\n")
    table, names = read_table(str(p))
    assert names == ["v-sweep", "v(q)", "v-sweep", "v(qb)"] and table.shape == (2, 4)

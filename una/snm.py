"""Static noise margin of a cell from its butterfly curves.

Inverter A's transfer curve is y = fA(x) (its input on x). Inverter B's is given the
same way, (input, output) = (xb, yb), and is drawn mirrored about y = x: its points
are (fB(y), y). A bistable cell's two curves cross three times: two stable points
(upper left, lower right) and the metastable point between them; the two lobes
between the curves are the cell's eyes. The SNM of a lobe is the side of the largest
axis-parallel square that fits in it, and the cell's SNM is the smaller lobe.

Method (exact for the piecewise-linear curves that the samples define): a square
between two falling curves has its lower-left corner on B and its upper-right corner
on A, on one 45-degree line y = x + c. On that line let xA(c) and xB(c) be where the
curves meet it; the square's side is d(c) = xA(c) - xB(c), the diagonal distance
between the curves divided by sqrt(2) (the 45-degree rotation method). d is linear
between the c of the samples, so its extremes lie on them. d changes sign where the
curves cross. Going up in c, a crossing where d goes from negative to positive is a
metastable point: the region just below it is the lower-right lobe (d < 0) and the
region just above it the upper-left lobe (d > 0), each up to the next crossing (or
the end of the sweep). lobe1 = max d in the upper-left lobe, lobe2 = max -d in the
lower-right one. Tails (beyond a stable point) never count, so a square that fits
in a tail of a monostable pair is no margin [R8].

Monostable pair (no metastable crossing): the lobe that is missing gets a negative
value, minus the closest approach of the curves where that lobe should be: walking
from the stable crossing into the region between the curves, past the largest square
(the surviving lobe, which gets that square), the smallest |d| that follows is the
neck that a noise shift of that size along the diagonal would close into a lobe.
If no point follows the largest square (the curves only part), the missing lobe
gets 0. So snm <= 0 for every monostable pair, and it is continuous in the neck.

Errors (UnaError): arrays of unequal length or with fewer than MIN_POINTS samples,
NaN or infinite values, an input sweep that is not strictly monotonic, an output
that rises with slope >= 1 (not an inverter's curve), curves that share no range of
c, or curves that never meet within the sweep.
"""

from __future__ import annotations

from typing import NamedTuple, Sequence, Tuple

import numpy as np

from .errors import UnaError

MIN_POINTS = 5


class Butterfly(NamedTuple):
    """Lobe squares and SNM, in the unit of the curves (volts from ngspice)."""

    lobe1: float  # upper-left lobe (A high, B low)
    lobe2: float  # lower-right lobe
    snm: float  # min(lobe1, lobe2); <= 0 when the pair is monostable


def _curve(x: Sequence[float], y: Sequence[float], which: str) -> Tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise UnaError(f"curve {which}: x and y must be one-dimensional")
    if x.size != y.size:
        raise UnaError(f"curve {which}: {x.size} inputs but {y.size} outputs")
    if x.size < MIN_POINTS:
        raise UnaError(f"curve {which}: {x.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise UnaError(f"curve {which}: NaN or infinite value")
    dx = np.diff(x)
    if np.all(dx < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(dx > 0):
        raise UnaError(f"curve {which}: the input sweep is not strictly monotonic")
    return x, y


def _rotated(x: np.ndarray, y: np.ndarray, which: str, falling_in_c: bool):
    """(c, x) of a curve's points (x, y) with c = y - x, sorted by increasing c.

    A falling transfer curve gives c strictly monotonic along its input: decreasing
    for A (input on x), increasing for mirrored B (input on y). Anything else has a
    rising stretch of slope >= 1 and is no inverter's curve.
    """
    c = y - x
    dc = np.diff(c)
    if not (np.all(dc < 0) if falling_in_c else np.all(dc > 0)):
        raise UnaError(
            f"curve {which} rises with slope >= 1 somewhere: not an inverter's curve"
        )
    if falling_in_c:
        return c[::-1], x[::-1]
    return c, x


def butterfly(xa, ya, xb, yb) -> Butterfly:
    """Lobes and SNM of inverter A (ya = fA(xa)) against inverter B (yb = fB(xb)), B mirrored.

    See the module's docstring for the method, the monostable case (negative lobe,
    or 0 when the curves only part) and the errors.
    """
    xa, ya = _curve(xa, ya, "A")
    xb, yb = _curve(xb, yb, "B")
    # A: points (x, fA(x)); B mirrored: points (fB(y), y) with y = B's input.
    ca, pa = _rotated(xa, ya, "A", True)
    cb, pb = _rotated(yb, xb, "B", False)  # mirrored B: x' = yb, y' = xb
    lo, hi = max(ca[0], cb[0]), min(ca[-1], cb[-1])
    if not lo < hi:
        raise UnaError("curves A and B share no 45-degree line: sweeps do not overlap")
    c = np.union1d(ca, cb)
    c = c[(c >= lo) & (c <= hi)]
    d = np.interp(c, ca, pa) - np.interp(c, cb, pb)
    scale = max(np.ptp(xa), np.ptp(ya), np.ptp(xb), np.ptp(yb), 1e-30)
    tol = 1e-9 * scale
    sign = np.where(d > tol, 1, np.where(d < -tol, -1, 0))

    # Regions of one sign, with zeros and touching (same-sign) contacts merged away.
    regions = []  # [sign, first index, last index]
    for i, s in enumerate(sign):
        if s == 0:
            continue
        if regions and regions[-1][0] == s:
            regions[-1][2] = i
        else:
            regions.append([int(s), i, i])
    if not regions:
        raise UnaError("curves A and B coincide: no lobe can be judged")

    lobe1 = lobe2 = None
    for lower, upper in zip(regions, regions[1:]):
        if lower[0] < 0 < upper[0]:  # a metastable crossing between them
            l2 = float(np.max(-d[lower[1]:lower[2] + 1]))
            l1 = float(np.max(d[upper[1]:upper[2] + 1]))
            lobe1 = l1 if lobe1 is None else max(lobe1, l1)
            lobe2 = l2 if lobe2 is None else max(lobe2, l2)
    if lobe1 is not None:
        return Butterfly(lobe1, lobe2, min(lobe1, lobe2))
    return _monostable(d, sign, regions)


def _monostable(d: np.ndarray, sign: np.ndarray, regions) -> Butterfly:
    """Lobes of a pair with no metastable crossing (see the module's docstring)."""
    # The stable crossing: between two regions (then + below, - above), or a zero at an end.
    if len(regions) == 2:
        # Which side holds the merged eye: the region with the larger square; the other is a tail.
        big = max(regions, key=lambda r: float(np.max(np.abs(d[r[1]:r[2] + 1]))))
        region = big
        start_at_low = big is regions[1]  # walk away from the crossing
    elif len(regions) == 1:
        region = regions[0]
        low_touch, high_touch = sign[0] == 0, sign[-1] == 0
        if not (low_touch or high_touch):
            raise UnaError("curves A and B never meet within the sweep: widen the sweep")
        start_at_low = low_touch and not high_touch
    else:  # pragma: no cover - alternating regions without -/+ cannot exceed two
        raise UnaError("butterfly curves cross in an order no cell gives")
    seg = d[region[1]:region[2] + 1]
    mag = np.abs(seg) if start_at_low else np.abs(seg[::-1])
    peak = int(np.argmax(mag))
    surviving = float(mag[peak])
    after = mag[peak + 1:]
    missing = -float(np.min(after)) if after.size else 0.0
    missing = missing if missing < 0 else 0.0
    if region[0] > 0:  # the merged eye is the upper-left one's sign
        return Butterfly(surviving, missing, min(surviving, missing))
    return Butterfly(missing, surviving, min(surviving, missing))


def read_table(path: str):
    """Rows of numbers from an ngspice ``wrdata`` file, as a 2-D array.

    Lines that start with '#' are comments. A first line of names (``set
    wr_vecnames``) is returned as names; blank lines between rows (a second block,
    as nested sweeps write) and unreadable values are errors.
    """
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise UnaError(f"cannot read table {path!r}: {e.strerror}") from None
    rows = []
    names = None
    for n, line in enumerate(lines, start=1):
        if line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if not fields:
            if rows and any(ln.strip() for ln in lines[n:]):
                raise UnaError(f"{path}: more than one block of data (line {n} is blank)")
            continue
        try:
            rows.append([float(v) for v in fields])
        except ValueError:
            if not rows and names is None:
                names = fields
                continue
            raise UnaError(f"{path}: line {n} holds a value that is no number") from None
        if len(rows[-1]) != len(rows[0]):
            raise UnaError(f"{path}: line {n} has {len(rows[-1])} columns, not {len(rows[0])}")
    if not rows:
        raise UnaError(f"{path}: no data")
    table = np.array(rows, dtype=float)
    return table, names

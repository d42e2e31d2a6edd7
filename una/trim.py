"""The hd_bias trim code: pick the code nearest the target level, judge the steps.

make trim (and every bench that writes, R7) finds the code for the point's process
and mismatch sample at 27 C and 0.5 V on a reduced deck that sweeps the 8 codes in
one ngspice run (alterparam), then holds that code. The search is by count: eight
codes, one run, never a time limit. Target 87.5 mV: the centre of the held code's
0..70 C excursion, not 90 mV [R5].
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Dict, Mapping, NamedTuple

from .errors import UnaError

CODES = tuple(range(8))
TARGET_MV = 87.5
STEP_LIMIT_MV = 4.0  # the architecture's budget: step at most 4 mV, monotonic


def _levels(levels_mv: Mapping[int, float]) -> Dict[int, float]:
    if not isinstance(levels_mv, Mapping):
        raise UnaError("trim levels are not a table of code -> mV")
    keys = set(levels_mv)
    if keys != set(CODES):
        missing = sorted(set(CODES) - keys)
        extra = sorted(map(repr, keys - set(CODES)))
        raise UnaError(f"trim levels need codes 0..7 exactly (missing {missing}, extra {extra})")
    out = {}
    for code in CODES:
        v = levels_mv[code]
        try:
            v = float(v)
        except (TypeError, ValueError):
            raise UnaError(f"trim level of code {code} is {v!r}, not a number") from None
        if not math.isfinite(v):
            raise UnaError(f"trim level of code {code} is {v!r}, not finite")
        out[code] = v
    return out


def pick(levels_mv: Mapping[int, float], target_mv: float = TARGET_MV) -> int:
    """The code whose level is nearest target_mv; on a tie, the lower code."""
    levels = _levels(levels_mv)
    if not math.isfinite(target_mv):
        raise UnaError(f"trim target {target_mv!r} is not a number")
    return min(CODES, key=lambda c: (abs(levels[c] - target_mv), c))


class Steps(NamedTuple):
    largest_mv: float  # largest |level(c+1) - level(c)|
    monotonic: bool  # every step nonzero and of one sign
    direction: int  # +1 rising with the code, -1 falling, 0 neither


def steps(levels_mv: Mapping[int, float]) -> Steps:
    """Largest adjacent step and whether the levels are strictly monotonic in the code."""
    levels = _levels(levels_mv)
    diffs = [levels[c + 1] - levels[c] for c in CODES[:-1]]
    if all(d > 0 for d in diffs):
        direction = 1
    elif all(d < 0 for d in diffs):
        direction = -1
    else:
        direction = 0
    return Steps(max(abs(d) for d in diffs), direction != 0, direction)


@dataclass(frozen=True)
class Trim:
    """The outcome of a search: the code, its level, the table and its steps."""

    code: int
    level_mv: float
    levels_mv: Dict[int, float]
    steps: Steps


def search(run_levels: Callable[[], Mapping[int, float]],
           target_mv: float = TARGET_MV) -> Trim:
    """Run the reduced deck once (run_levels() returns code -> level in mV for all 8
    codes) and pick the code. Exactly one call: the search is by count."""
    levels = _levels(run_levels())
    code = pick(levels, target_mv)
    return Trim(code=code, level_mv=levels[code], levels_mv=levels, steps=steps(levels))


def levels_from_values(values: Mapping[str, float], name: str = "virgnd_c{code}",
                       scale: float = 1e3) -> Dict[int, float]:
    """code -> level in mV from a run's figures named by NAME (with {code}); the
    deck prints volts, so scale is 1e3 by default. A missing figure is an error."""
    if "{code}" not in name:
        raise UnaError(f"level name {name!r} needs {{code}}")
    out = {}
    for code in CODES:
        key = name.format(code=code).lower()
        if key not in values:
            raise UnaError(f"measure {key} found nothing")
        out[code] = float(values[key]) * scale
    return _levels(out)


def read_levels(path: str) -> Dict[int, float]:
    """A level table: lines 'code level_mv'; '#' starts a comment."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise UnaError(f"cannot read level table {path!r}: {e.strerror}") from None
    out: Dict[int, float] = {}
    for n, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise UnaError(f"{path}:{n}: expected 'code level_mv'")
        try:
            code, level = int(text[0]), float(text[1])
        except ValueError:
            raise UnaError(f"{path}:{n}: expected 'code level_mv'") from None
        if code in out:
            raise UnaError(f"{path}:{n}: code {code} given twice")
        out[code] = level
    return _levels(out)

"""trim.py: pick, steps and the one-run search, on recorded level tables."""

import os

import pytest

from una import spice, trim
from una.errors import UnaError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def table(name):
    return trim.read_levels(os.path.join(CASES, name))


def test_pick_nearest():
    levels = table("levels_tt.txt")
    assert trim.pick(levels) == 4  # 87.0 mV is 0.5 mV from 87.5
    assert trim.pick(levels, target_mv=90.0) == 3
    assert trim.pick(levels, target_mv=200.0) == 0
    assert trim.pick(levels, target_mv=0.0) == 7


def test_pick_tie_takes_lower_code():
    assert trim.pick(table("levels_tie.txt")) == 3  # 89.0 and 86.0 are both 1.5 mV off


def test_steps():
    assert trim.steps(table("levels_tt.txt")) == (3.0, True, -1)
    s = trim.steps(table("levels_nonmonotonic.txt"))
    assert s.largest_mv == pytest.approx(6.0) and not s.monotonic and s.direction == 0
    rising = {c: 80.0 + 2.0 * c for c in range(8)}
    assert trim.steps(rising) == (2.0, True, 1)
    flat = {c: 80.0 + 2.0 * min(c, 5) for c in range(8)}  # a step of zero: not monotonic
    assert not trim.steps(flat).monotonic


@pytest.mark.parametrize("name,match", [
    ("levels_missing.txt", "missing \\[7\\]"),
    ("levels_nan.txt", "code 2"),
])
def test_bad_tables(name, match):
    with pytest.raises(UnaError, match=match):
        table(name)


@pytest.mark.parametrize("levels", [
    {c: 80.0 for c in range(7)},
    {c: 80.0 for c in range(9)},
    {**{c: 80.0 for c in range(8)}, 3: float("inf")},
    {**{c: 80.0 for c in range(8)}, 3: None},
    {str(c): 80.0 for c in range(8)},
])
def test_pick_checks_the_table(levels):
    with pytest.raises(UnaError):
        trim.pick(levels)
    with pytest.raises(UnaError):
        trim.steps(levels)


def test_search_runs_once():
    calls = []

    def run_levels():
        calls.append(1)
        return table("levels_tt.txt")

    t = trim.search(run_levels)
    assert calls == [1]
    assert t.code == 4 and t.level_mv == 87.0 and t.steps.monotonic
    assert t.levels_mv[0] == 99.0


def test_search_raises_on_a_bad_run():
    with pytest.raises(UnaError):
        trim.search(lambda: {c: 80.0 for c in range(7)})

    def failing():
        raise UnaError("ngspice run trim exited with 1")

    with pytest.raises(UnaError, match="exited"):
        trim.search(failing)


def test_search_on_recorded_alterparam_run():
    # An ideal divider swept over 8 codes in one ngspice run (tests/cases/alter_levels.*).
    with open(os.path.join(CASES, "alter_levels.log"), encoding="utf-8") as f:
        result = spice.parse_log(f.read())
    t = trim.search(lambda: trim.levels_from_values(result.values, "level_c{code}"),
                    target_mv=53.0)
    assert t.code == 3 and t.level_mv == pytest.approx(52.6839)
    assert t.steps.monotonic and t.steps.direction == 1
    assert t.steps.largest_mv == pytest.approx(0.8982, abs=1e-4)


def test_levels_from_values_missing():
    with pytest.raises(UnaError, match="virgnd_c7 found nothing"):
        trim.levels_from_values({f"virgnd_c{c}": 0.09 for c in range(7)})
    with pytest.raises(UnaError):
        trim.levels_from_values({}, name="virgnd")


def test_read_levels_errors(tmp_path):
    p = tmp_path / "l.txt"
    p.write_text("0 1\n0 2\n")
    with pytest.raises(UnaError, match="twice"):
        trim.read_levels(str(p))
    p.write_text("0 1 2\n")
    with pytest.raises(UnaError):
        trim.read_levels(str(p))
    with pytest.raises(UnaError, match="cannot read"):
        trim.read_levels(str(tmp_path / "none.txt"))

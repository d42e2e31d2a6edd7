"""The pattern bench (benches/pattern.sp): the specification's checkerboard and its inverse on
every word of the whole macro, read back twice, from the inverse checkerboard [R8].

The deck includes its stimulus (pattern_stim.inc), its start state (pattern_ic.inc) and its
per-cycle measures (pattern_meas.inc), which write_decks() generates from the cycles below; the
average supply current is measured in the deck itself. python3 -m una pattern holds the searched
trim code, runs the deck, and judges the measured values (una.pattern.check).
"""

from __future__ import annotations

from pathlib import Path
from typing import List, Sequence

from . import bench_common as common
from . import pattern
from .corner import Paths, Point

MODULE = "una/bench_pattern.py"
IN_DECK = ("ivdd_avg",)  # measures that benches/pattern.sp writes itself


def case():
    """The cycles and the start state: una.pattern's checkerboard pattern."""
    return pattern.checkerboard_ops(), pattern.initial_state()


def write_decks(folder: Path) -> List[Path]:
    ops, state = case()
    folder = Path(folder)
    common.check_deck_measures("pattern", IN_DECK)
    return [
        common.write_generated(folder / "pattern_stim.inc", MODULE,
                               "* The pattern's stimulus: the checkerboard written to words 0..15, read, its inverse\n"
                               "* written, read twice.\n" + pattern.stimulus(ops)),
        common.write_generated(folder / "pattern_ic.inc", MODULE,
                               "* The pattern's start state, the inverse checkerboard: word w, bit b stores\n"
                               "* (w + b + 1) mod 2 (also the march bench's).\n"
                               + pattern.ic_lines(state, pattern.default_probe)),
        common.write_generated(folder / "pattern_meas.inc", MODULE,
                               "* The pattern's per-cycle measures (see benches/pattern.sp for what each is).\n"
                               + pattern.cycle_lines(ops, pattern.default_probe, state=state)),
    ]


def cmd_pattern(argv: Sequence[str]) -> int:
    """The specification's pattern on the whole macro: bit_errors, read_access_us, write_time_us,
    avg_power_uw. A time is printed only where every read of 0 and every write of the pattern
    gave one; otherwise the count of those that did not (bit_errors, write_failures) stands alone.
    The column cases (doc/design_review.rst, case 3: a 1 against 15 stored zeros, a 0 against 15
    ones) are the column bench's (benches/column.sp), written and read back on the extracted column
    at the 20 points of una_column's row; the pattern no longer repeats their reads."""
    point, paths = Point.from_env(), Paths.from_env()
    code = common.search_trim(point, paths).code
    ops, state = case()
    result = common.run_bench(point, paths, "pattern", code)
    report = pattern.check(ops, state, result.values, point.vdd)
    figures = common.report_figures(report)
    figures["bit_errors"] = report.bit_errors
    common.say(figures)
    for error in report.errors + report.write_errors:
        common.note(str(error))
    return common.flush()


COMMANDS = {
    "pattern": (cmd_pattern, "command bench: the specification's pattern on the whole macro"),
}

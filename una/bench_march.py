"""The march bench (benches/march.sp): the address-unique and solid-data march on the whole macro,
96 cycles from the pattern's start state [R8].

The deck includes its stimulus (march_stim.inc) and per-cycle measures (march_meas.inc), which
write_decks() generates from march_ops(), and the pattern's start state (pattern_ic.inc); the
average supply current is measured in the deck itself.
"""

from __future__ import annotations

from pathlib import Path
from typing import List, Sequence

from . import bench_common as common
from . import pattern
from .corner import Paths, Point

MODULE = "una/bench_march.py"
IN_DECK = ("ivdd_avg",)  # measures that benches/march.sp writes itself


def march_ops():
    """The address-unique and solid-data march [R8], 96 cycles: word w written with its own data
    (the address repeated in every nibble, so no two words hold the same data and every bit column sees
    the address bits: a decoder that aliases two rows shows as wrong data), all read in rising order;
    then every word 0x0000 and read (falling order), then every word 0xFFFF and read (rising order)."""
    unique = [w * 0x1111 for w in range(pattern.WORDS)]
    up, down = range(pattern.WORDS), range(pattern.WORDS - 1, -1, -1)
    ops = [("W", w, unique[w]) for w in up] + [("R", w, unique[w]) for w in up]
    ops += [("W", w, 0x0000) for w in down] + [("R", w, 0x0000) for w in down]
    ops += [("W", w, 0xFFFF) for w in up] + [("R", w, 0xFFFF) for w in up]
    return ops


def case():
    """The cycles and the start state (the pattern's, pattern_ic.inc)."""
    return march_ops(), pattern.initial_state()


def write_decks(folder: Path) -> List[Path]:
    ops, state = case()
    folder = Path(folder)
    common.check_deck_measures("march", IN_DECK)
    return [
        common.write_generated(folder / "march_stim.inc", MODULE,
                               "* The march's stimulus: each word its own data (the address in every nibble), read\n"
                               "* rising; every word 0x0000, read falling; every word 0xFFFF, read rising.\n"
                               + pattern.stimulus(ops)),
        common.write_generated(folder / "march_meas.inc", MODULE,
                               "* The march's per-cycle measures (see benches/march.sp for what each is).\n"
                               + pattern.cycle_lines(ops, pattern.default_probe, state=state)),
    ]


def cmd_march(argv: Sequence[str]) -> int:
    """The march of march_ops() on the whole macro from the checkerboard pattern's start state:
    bit_errors (wrong or missing reads), write_failures, and the times where every read and write
    gave one."""
    point, paths = Point.from_env(), Paths.from_env()
    code = common.search_trim(point, paths).code
    ops, state = case()
    result = common.run_bench(point, paths, "march", code)
    report = pattern.check(ops, state, result.values, point.vdd)
    common.say(common.report_figures(report))
    for error in report.errors + report.write_errors:
        common.note(str(error))
    return common.flush()


COMMANDS = {
    "march": (cmd_march, "command bench: the address-unique and solid-data march on the whole macro"),
}

"""The access bench (benches/access.sp): read access and write time of one word, the worst bit,
both write directions, the first write from a cold generator after a stopped clock [R1, R3].

The deck includes its stimulus (access_stim.inc), its start state (access_ic.inc) and its
per-bit measures (access_meas.inc), which write_decks() generates from access_case(); the deck
writes the cold write's measures and the average supply current itself.
"""

from __future__ import annotations

from pathlib import Path
from typing import List, Sequence

from . import bench_common as common
from . import pattern
from .corner import Paths, Point
from .errors import UnaError

MODULE = "una/bench_access.py"
W_ACCESS = 5
ACCESS_IDLE = 4  # cycles of stopped clock before the first write: the generator starts cold [R3]
# Measures that benches/access.sp writes itself: the cold write (cycle 4 writes a lone 1 over
# zeros: bit 0 alone flips) and the average supply current.
IN_DECK = (f"tclk_c{ACCESS_IDLE}", f"tflip_c{ACCESS_IDLE}_b0", "ivdd_avg")


def access_case():
    """Start state and cycles of the access bench.

    Column 0 holds 0 in every word; columns 1..15 hold 1 in every word but word 5, which holds 0.
    Word 5 is written and read: a lone 1 over zeros (first write, cold generator), read back (bit 0
    reads a 1 against 15 stored zeros, bits 1..15 read 0s against 15 stored ones); all ones over
    zeros; a lone 0 over ones; all zeros; each read back."""
    state = [[0] + [0 if w == W_ACCESS else 1 for _ in range(1, pattern.BITS)] for w in range(pattern.WORDS)]
    ops = [("I",)] * ACCESS_IDLE
    for data in (0x0001, 0xFFFF, 0xFFFE, 0x0000):
        ops += [("W", W_ACCESS, data), ("R", W_ACCESS, data)]
    return ops, state


def word_of(state, word: int) -> int:
    return sum(bit << b for b, bit in enumerate(state[word]))


def write_decks(folder: Path) -> List[Path]:
    ops, state = access_case()
    folder = Path(folder)
    if pattern.flips(ops, state)[ACCESS_IDLE] != [0]:
        raise UnaError("access bench: the cold write must flip bit 0 alone (benches/access.sp measures it)")
    common.check_deck_measures("access", IN_DECK)
    return [
        common.write_generated(folder / "access_stim.inc", MODULE,
                               f"* The access bench's stimulus: {ACCESS_IDLE} cycles of stopped clock, then word {W_ACCESS}"
                               " written and read back\n* with 0x0001, 0xFFFF, 0xFFFE and 0x0000.\n"
                               + pattern.stimulus(ops)),
        common.write_generated(folder / "access_ic.inc", MODULE,
                               f"* The access bench's start state: column 0 stores 0 in every word; columns 1..15 store 1 in\n"
                               f"* every word but word {W_ACCESS}, which stores 0.\n"
                               + pattern.ic_lines(state, pattern.default_probe)),
        common.write_generated(folder / "access_meas.inc", MODULE,
                               "* The access bench's per-bit measures (see benches/access.sp for what each is; the deck\n"
                               "* writes the cold write's own).\n"
                               + common.without(pattern.cycle_lines(ops, pattern.default_probe, state=state), IN_DECK, "access.sp")),
    ]


def cmd_access(argv: Sequence[str]) -> int:
    """read_access_us (worst bit, reads of 0) and write_time_us (worst bit, both directions), and
    write_time_cold_us, the first write after the stopped clock. An access or a write that did not
    happen voids the figures (UnaError)."""
    point, paths = Point.from_env(), Paths.from_env()
    code = common.search_trim(point, paths).code
    ops, state = access_case()
    result = common.run_bench(point, paths, "access", code)
    report = pattern.check(ops, state, result.values, point.vdd)
    missing = [str(error) for error in report.errors if error.kind != "data"] + [str(error) for error in report.write_errors]
    if missing or report.access_failures:
        raise UnaError(f"access bench at {point.corner}: {len(missing)} reads or writes did not happen: " + "; ".join(missing[:4]))
    first = ACCESS_IDLE
    flips = pattern.flips(ops, state)[first]
    tclk = result.get(f"tclk_c{first}")
    cold = max(result.get(f"tflip_c{first}_b{b}") - tclk for b in flips)
    common.say({"read_access_us": report.read_access_us, "write_time_us": report.write_time_us,
                "write_time_cold_us": cold * 1e6, "bit_errors": report.bit_errors})
    for error in report.errors:
        common.note(str(error))
    return common.flush()


COMMANDS = {
    "access": (cmd_access, "command bench: read access and write time, worst bit"),
}

"""The assist bench (benches/assist.sp): the assisted write against the same cell with its rails
held, on two columns that share una_predec and din0 (stretch row assist_speedup).

The deck includes its stimulus (assist_stim.inc: the pattern's sources of clk, wr_en, a0..a3 and
din0), its start state (assist_ic.inc) and the start check of its 32 cells (assist_meas.inc), which
write_decks() generates from assist_case(); the write measures are the deck's own.
"""

from __future__ import annotations

import re
from pathlib import Path
from typing import List, Sequence

from . import bench_common as common
from . import pattern
from .corner import Paths, Point
from .errors import UnaError

MODULE = "una/bench_assist.py"
ASSIST_WORD = 5  # holds 1 and is written 0
ASSIST_WORD1 = 6  # holds 0 and is written 1 (its own cell, whatever the held write of 0 did)
ASSIST_IDLE = 2
COLUMNS = ("xa", "xh")  # assisted, rails held
PINS = re.compile(r"^[vr](clk|wr_en|a[0-3]|din0)\b")  # the pins of the assist deck
# measures that benches/assist.sp writes itself: the two writes of both columns
IN_DECK = tuple(name for k in (ASSIST_IDLE, ASSIST_IDLE + 1)
                for name in [f"tclk_c{k}"] + [f"{m}_{c}_c{k}" for c in COLUMNS for m in ("tflip", "qend")])


def assist_case():
    """Two idle cycles, then word 5 (stored 1) written 0 and word 6 (stored 0) written 1, in bit 0,
    the one bit that the two columns have; the other words store 0."""
    ops = [("I",)] * ASSIST_IDLE + [("W", ASSIST_WORD, 0x0000), ("W", ASSIST_WORD1, 0x0001)]
    state = [[1 if w == ASSIST_WORD else 0] + [0] * (pattern.BITS - 1) for w in range(pattern.WORDS)]
    return ops, state


def assist_stimulus(ops) -> str:
    """The pattern's stimulus reduced to the pins of the assist deck (clk, wr_en, a0..a3, din0)."""
    text = pattern.stimulus(ops)
    out, keeping = [], False
    for line in text.split("\n"):
        if line.startswith("+"):
            if keeping:
                out.append(line)
            continue
        keeping = line.startswith("*") or bool(PINS.match(line))
        if keeping:
            out.append(line)
    return "\n".join(out) + "\n"


def write_decks(folder: Path) -> List[Path]:
    ops, state = assist_case()
    folder = Path(folder)
    common.check_deck_measures("assist", IN_DECK)
    ic = ["* The assist bench's start state: bit 0 of word 5 stores 1 in both columns, every other cell 0."]
    meas = ["* The start check of both columns' cells: q0_<column>_wW and qb0_<column>_wW are v(Q) and v(QB)",
            "* at 10 ns; una/ requires |Q - QB| >= 0.9 vdd in the stated polarity."]
    for w in range(pattern.WORDS):
        for column in COLUMNS:
            q, qb = ("{vdd}", "0") if state[w][0] else ("0", "{vdd}")
            ic.append(f".ic v({column}.q{w})={q} v({column}.qb{w})={qb}")
            meas.append(f".meas tran q0_{column}_w{w} find v({column}.q{w}) at={pattern.START_SAMPLE:.9g}")
            meas.append(f".meas tran qb0_{column}_w{w} find v({column}.qb{w}) at={pattern.START_SAMPLE:.9g}")
    return [
        common.write_generated(folder / "assist_stim.inc", MODULE,
                               f"* The assist bench's stimulus: {ASSIST_IDLE} cycles of stopped clock, then 0 into word {ASSIST_WORD},"
                               f" 1 into word {ASSIST_WORD1}\n* (bit 0, din0).\n" + assist_stimulus(ops)),
        common.write_generated(folder / "assist_ic.inc", MODULE, "\n".join(ic)),
        common.write_generated(folder / "assist_meas.inc", MODULE, "\n".join(meas)),
    ]


def cmd_assist(argv: Sequence[str]) -> int:
    """write_speedup: the held write of 1 against the assisted one, on two columns that share
    una_predec and differ only in their virgnd level (one on una_hdbias, one with hd_bias on vss: the
    rails held). Only a column writing 1 is assisted (virgnd raised); the write of 0 is the same in
    both and is printed for reference. A held write of 1 that provably did not complete in the phase
    gives write1_speedup_bound = phase / assisted time, printed as write_speedup with a comment line."""
    point, paths = Point.from_env(), Paths.from_env()
    code = common.search_trim(point, paths).code
    ops, state = assist_case()
    vdd = point.vdd
    result = common.run_bench(point, paths, "assist", code, tilings=[])
    for w in range(pattern.WORDS):
        for column in COLUMNS:
            q, qb = result.get(f"q0_{column}_w{w}"), result.get(f"qb0_{column}_w{w}")
            if abs(q - qb) < pattern.START_MARGIN * vdd or (q > qb) != bool(state[w][0]):
                raise UnaError(f"assist bench: cell {column} word {w} did not start in its state (Q {q:.3g} V, QB {qb:.3g} V)")
    k0, k1 = ASSIST_IDLE, ASSIST_IDLE + 1
    phase = pattern.PERIOD / 2

    def write_time(column: str, k: int):
        """Time from clk to the crossing, or None when the cell provably did not flip in the phase."""
        flipped = (result.get(f"qend_{column}_c{k}") > vdd / 2) if column == "xh" else None
        name = f"tflip_{column}_c{k}"
        if name in result.values and name not in result.failed:
            t = result.values[name] - result.get(f"tclk_c{k}")
            if 0 < t < phase:
                return t
        want_high = k == k1  # cycle k1 writes 1, cycle k0 writes 0
        if flipped is not None and flipped != want_high:
            return None
        raise UnaError(f"assist bench: {column} in cycle {k} crossed outside its phase or was not measured")

    assisted0, assisted1 = write_time("xa", k0), write_time("xa", k1)
    if assisted0 is None or assisted1 is None:
        raise UnaError("assist bench: an assisted write did not complete")
    held0, held1 = write_time("xh", k0), write_time("xh", k1)
    figures = {"write0_assisted_us": assisted0 * 1e6, "write1_assisted_us": assisted1 * 1e6,
               "write0_held_flipped": float(held0 is not None), "write1_held_flipped": float(held1 is not None)}
    for direction, held, assisted in (("0", held0, assisted0), ("1", held1, assisted1)):
        if held is not None:
            figures[f"write{direction}_held_us"] = held * 1e6
            figures[f"write{direction}_speedup"] = held / assisted
        else:
            figures[f"write{direction}_speedup_bound"] = phase / assisted
    if held1 is not None:
        figures["write_speedup"] = held1 / assisted1
    else:
        figures["write_speedup"] = phase / assisted1
        common.note("write_speedup is a lower bound: with the rails held the write of 1 did not complete in the 2.5 us phase")
    common.say(figures)
    return common.flush()


COMMANDS = {
    "assist": (cmd_assist, "command bench: assisted write against rails held"),
}

"""The trim bench (benches/trim.sp): virGND in writes with the held trim code and at the untrimmed
code 4, and the settling of hd_bias in the first write after a stopped clock [R3, R5].

The deck includes its stimulus (trim_stim.inc), its start state (trim_ic.inc, an all-0 array) and
its per-cycle measures (trim_meas.inc: the writes' clock and flips, virGND of every column writing 1,
the hd_bias samples of the settling), which write_decks() generates from trim_case(); the deck
writes the WL's rise in the first write and the average supply current itself. python3 -m una trim
runs the deck twice, with the searched code and with code 4 (.param trim_code).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import List, Sequence

from . import bench_common as common
from . import pattern
from .corner import Paths, Point
from .errors import UnaError

MODULE = "una/bench_trim.py"
TRIM_IDLE = 4
UNTRIMMED_CODE = 4
VIRGND_TARGET_MV = 90.0
VIRGND_WINDOW_MV = (70.0, 110.0)  # the specification's window, where a settling figure means something
SETTLE_BAND_V = 0.010  # both levels within 10 mV of their final values [R3]
SETTLE_STEP = 25e-9  # sampling grid of the settling measure
IN_DECK = (f"twl_c{TRIM_IDLE}", "ivdd_avg")  # measures that benches/trim.sp writes itself


def trim_case():
    """An all-0 array; after a stopped clock: a lone 1 over zeros (word 0), 0xFFFF over zeros (word 1:
    every virGND rail on hd_bias over an all-0 array), a lone 0 over ones and 0x0000 over ones (word 1)."""
    state = [[0] * pattern.BITS for _ in range(pattern.WORDS)]
    ops = [("I",)] * TRIM_IDLE + [("W", 0, 0x0001), ("W", 1, 0xFFFF), ("W", 1, 0xFFFE), ("W", 1, 0x0000)]
    return ops, state


def rail_columns(ops, state):
    """Per write cycle: (columns writing 1, columns writing 0)."""
    out = {}
    for k, op in enumerate(ops):
        if op[0] == "W":
            out[k] = ([b for b in range(pattern.BITS) if op[2] >> b & 1], [b for b in range(pattern.BITS) if not op[2] >> b & 1])
    return out


def settle_times() -> List[float]:
    """The sample times of hd_bias in the first write: from wr_en's 50% rise to 100 ns before clk falls."""
    first = TRIM_IDLE
    start = pattern.cycle_start(first) + pattern.INPUT_DELAY
    end = pattern.clock_fall(first) - pattern.SAMPLE_BEFORE_FALL
    return [start + i * SETTLE_STEP for i in range(int((end - start) / SETTLE_STEP) + 1)]


def trim_lines(ops, state) -> str:
    """The rail and settling measures of the trim bench (vgnd_cK_bB, vgpk_cK_bB, hdb_sI)."""
    lines = ["* una trim measures: virgnd of every column writing 1, 100 ns before the write phase ends",
             "* (after the flip), and its peak in the phase"]
    for k, (ones, _) in rail_columns(ops, state).items():
        rise, end = pattern.clock_rise(k), pattern.clock_fall(k) - pattern.SAMPLE_BEFORE_FALL
        for b in ones:
            lines.append(f".meas tran vgnd_c{k}_b{b} find v(xdut.xcol{b}.virgnd) at={end:.9g}")
            lines.append(f".meas tran vgpk_c{k}_b{b} max v(xdut.xcol{b}.virgnd) from={rise:.9g} to={end:.9g}")
    lines.append("* settling of hd_bias in the first write after the stopped clock, from wr_en's 50% rise [R3]")
    for i, t in enumerate(settle_times()):
        lines.append(f".meas tran hdb_s{i} find v(xdut.hd_bias) at={t:.9g}")
    return "\n".join(lines) + "\n"


def write_decks(folder: Path) -> List[Path]:
    ops, state = trim_case()
    folder = Path(folder)
    common.check_deck_measures("trim", IN_DECK)
    return [
        common.write_generated(folder / "trim_stim.inc", MODULE,
                               f"* The trim bench's stimulus: {TRIM_IDLE} cycles of stopped clock, then 0x0001 into word 0,\n"
                               "* 0xFFFF, 0xFFFE and 0x0000 into word 1.\n" + pattern.stimulus(ops)),
        common.write_generated(folder / "trim_ic.inc", MODULE,
                               "* The trim bench's start state: every cell stores 0.\n"
                               + pattern.ic_lines(state, pattern.default_probe)),
        common.write_generated(folder / "trim_meas.inc", MODULE,
                               "* The trim bench's per-cycle measures (see benches/trim.sp for what each is).\n"
                               + pattern.cycle_lines(ops, pattern.default_probe, state=state)
                               + trim_lines(ops, state)),
    ]


def settle_time(times: List[float], level: List[float]) -> float:
    """The first sample time after which the level stays within 10 mV of its last value."""
    if len(times) != len(level) or not times:
        raise UnaError(f"settle_time: {len(times)} times and {len(level)} levels")
    settled = times[-1]
    for i in range(len(times) - 1, -1, -1):
        if abs(level[i] - level[-1]) > SETTLE_BAND_V:
            break
        settled = times[i]
    return settled


def farthest(values: List[float], target: float) -> float:
    return max(values, key=lambda value: abs(value - target))


@dataclass
class TrimRun:
    report: pattern.Report
    vgnd: List[float]  # mV, every column writing 1 in every write, after the flip
    vgpk: List[float]  # mV, peaks
    final_mv: float  # hd_bias at the end of the first write
    settle: float  # s, from wr_en's 50% rise
    margin: float  # s, from the settling to WL 50%


def trim_run(point: Point, paths: Paths, code: int, name: str) -> TrimRun:
    ops, state = trim_case()
    times = settle_times()
    result = common.run_bench(point, paths, "trim", code, run_name=name)
    report = pattern.check(ops, state, result.values, point.vdd)
    rails = rail_columns(ops, state)
    vgnd = [result.get(f"vgnd_c{k}_b{b}") * 1e3 for k, (ones, _) in rails.items() for b in ones]
    vgpk = [result.get(f"vgpk_c{k}_b{b}") * 1e3 for k, (ones, _) in rails.items() for b in ones]
    hdb = [result.get(f"hdb_s{i}") for i in range(len(times))]
    settled = settle_time(times, hdb)
    return TrimRun(report, vgnd, vgpk, hdb[-1] * 1e3, settled - times[0], result.get(f"twl_c{TRIM_IDLE}") - settled)


def cmd_trim(argv: Sequence[str]) -> int:
    """virgnd_mv (held code, after the flip, the written column farthest from 90 mV), its spread and
    virgnd_peak_mv, virgnd_untrimmed_mv (code 4), settle_us (wr_en 50% to hd_bias within 10 mV of its
    level at the end of the first write) and settle_margin_us (from then to WL 50%), write_failures.
    A virgnd figure stands only where every write of its run flipped (else it would be the level under
    the write's fight current), a settling figure only where that final level lies in 70..110 mV (else
    a generator that never rose would 'settle' at once): otherwise no figure, and the row fails."""
    point, paths = Point.from_env(), Paths.from_env()
    code = common.search_trim(point, paths).code
    held = trim_run(point, paths, code, "trim")
    # code 4 is the untrimmed code: where the search holds it, the held run is the untrimmed run
    untrimmed = held if code == UNTRIMMED_CODE else trim_run(point, paths, UNTRIMMED_CODE, "trim_code4")
    figures = {"write_failures": held.report.write_failures, "bit_errors": held.report.bit_errors,
               "hd_bias_final_mv": held.final_mv}
    if held.report.write_failures == 0:
        figures |= {"virgnd_mv": farthest(held.vgnd, VIRGND_TARGET_MV), "virgnd_min_mv": min(held.vgnd),
                    "virgnd_max_mv": max(held.vgnd), "virgnd_peak_mv": max(held.vgpk)}
    else:
        common.note(f"no virgnd figure: {held.report.write_failures} writes did not flip with the held code")
    if untrimmed.report.write_failures == 0:
        figures["virgnd_untrimmed_mv"] = farthest(untrimmed.vgnd, VIRGND_TARGET_MV)
    else:
        common.note(f"no virgnd_untrimmed figure: {untrimmed.report.write_failures} writes did not flip at code 4")
    low, high = VIRGND_WINDOW_MV
    if low <= held.final_mv <= high:
        figures |= {"settle_us": held.settle * 1e6, "settle_margin_us": held.margin * 1e6}
    else:
        common.note(f"no settling figure: hd_bias ends the first write at {held.final_mv:.1f} mV, outside {low:g}..{high:g} mV")
    common.say(figures)
    for error in held.report.write_errors:
        common.note(str(error))
    return common.flush()


COMMANDS = {
    "trim": (cmd_trim, "command bench: virGND and the generator's settling with the held code"),
}

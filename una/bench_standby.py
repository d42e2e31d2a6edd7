"""The standby bench (benches/standby.sp, a plain deck that signoff runs as it is): three whole
macros (all 0, all 1, checkerboard) in standby, their supply currents, and every cell checked at the
start and at the end of the window. The deck is generated whole (write_standby_deck, `make decks`);
python3 -m una standby-post is its post script.
"""

from __future__ import annotations

import os
from pathlib import Path
from typing import List, Sequence

from . import bench_common as common
from . import pattern
from .corner import Point

MODULE = "una/bench_standby.py"

STANDBY_DATA = {"a0": lambda w, b: 0, "a1": lambda w, b: 1, "cb": lambda w, b: (w + b) % 2}


def cmd_standby_post(argv: Sequence[str]) -> int:
    """Post script of benches/standby.sp: every cell of the three macros started in its state and
    still holds it at the end of the standby window [R8]; prints standby_flips (0)."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    vdd = Point.from_env().vdd
    values = common.run_log(folder).values
    for when in ("s", "e"):
        pairs = [(f"{m}{when}q_w{w}_b{b}", f"{m}{when}qb_w{w}_b{b}", data(w, b))
                 for m, data in STANDBY_DATA.items() for w in range(pattern.WORDS) for b in range(pattern.BITS)]
        common.check_pairs(values, pairs, vdd, "standby " + ("start" if when == "s" else "end of window"))
    common.say({"standby_flips": 0})
    return common.flush()


def write_standby_deck(path: Path) -> Path:
    """benches/standby.sp, generated: three macros (all 0, all 1, checkerboard) in standby."""
    lines = ["* una-sram standby bench: supply current with the clock stopped low and wr_en low, the worst of",
             "* all-0, all-1 and checkerboard data [R8] (three whole macros, each on its own supply), taken as",
             "* the average over the late window 40..60 us of a transient. Each cell is held in its state in the",
             "* operating point only (una.pattern.hold_line), checked at the start and at the end (post script:",
             "* python3 -m una standby-post). The whole deck is",
             "* generated: signoff runs it as it is (a plain deck, levels from {vdd}).",
             ".include ../spice/una_sram.spice",
             "vclk clk 0 0", "vwr wr_en 0 0", "va a0 0 0", "vdin din0 0 0", "vtr trim0 0 0", "vtr2 trim2 0 {vdd}"]
    for m in STANDBY_DATA:
        douts = " ".join(f"{m}_dout{b}" for b in range(pattern.BITS))
        lines.append(f"vvdd_{m} vdd_{m} 0 {{vdd}}")
        lines.append(f"x{m} clk wr_en a0 a0 a0 a0 " + " ".join(["din0"] * pattern.BITS) + f" trim0 trim0 trim2 {douts} vdd_{m} 0 una_sram")
        lines += [f"c{m}_dout{b} {m}_dout{b} 0 20f" for b in range(pattern.BITS)]
    lines.append(pattern.HOLD_OPTION)
    for m, data in STANDBY_DATA.items():
        for w in range(pattern.WORDS):
            for b in range(pattern.BITS):
                q = "{vdd}" if data(w, b) else "0"
                qb = "0" if data(w, b) else "{vdd}"
                lines.append(pattern.hold_line(f"{m}_w{w}_b{b}_q", f"x{m}.xcol{b}.q{w}", q))
                lines.append(pattern.hold_line(f"{m}_w{w}_b{b}_qb", f"x{m}.xcol{b}.qb{w}", qb))
    for m in STANDBY_DATA:
        for when, t in (("s", "10n"), ("e", "60u")):
            for w in range(pattern.WORDS):
                for b in range(pattern.BITS):
                    lines.append(f".meas tran {m}{when}q_w{w}_b{b} find v(x{m}.xcol{b}.q{w}) at={t}")
                    lines.append(f".meas tran {m}{when}qb_w{w}_b{b} find v(x{m}.xcol{b}.qb{w}) at={t}")
    for m in STANDBY_DATA:
        lines.append(f".meas tran i_{m} avg i(vvdd_{m}) from=40u to=60u")
        lines.append(f".meas tran idd_{m}_ua param='-i_{m}*1e6'")
    lines.append(".meas tran idd_ua param='max(max(idd_a0_ua, idd_a1_ua), idd_cb_ua)'")
    lines.append(".tran 10n 60u 0 " + pattern.MAX_STEP)
    return common.write_generated(path, MODULE, "\n".join(lines))


def write_decks(folder: Path) -> List[Path]:
    return [write_standby_deck(Path(folder) / "standby.sp")]


COMMANDS = {
    "standby-post": (cmd_standby_post, "post script of the standby deck: start and end state"),
}

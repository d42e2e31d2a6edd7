"""The butterfly bench: hold, read and write-phase butterflies of una_bitcell and the static write
margin, on the write phase's own levels, in two plain decks run at the point and sample:
benches/writephase.sp (the real blocks write one row: the boosted WL and WLN of the written row and
hd_bias) and benches/butterfly.sp (its '.param hd_write wl_write wln_write' set from the first run).
Both decks are hand-written; una/ sets those three levels and nothing else.
"""

from __future__ import annotations

import os
import re
from typing import Sequence

from . import bench_common as common
from . import pattern, spice
from .corner import Paths, Point
from .errors import UnaError

WRITE_LEVELS = re.compile(r"(?m)^\.param hd_write=\S+ wl_write=\S+ wln_write=\S+[ \t]*$")


def cmd_butterfly(argv: Sequence[str]) -> int:
    """The butterfly command bench, in two runs at the point and sample: benches/writephase.sp, a
    transient of una_predec, una_hdbias and 16 una_wdrv writing one row, gives the write phase's
    levels (boosted WL and WLN of the written row, hd_bias); benches/butterfly.sp, with those levels
    as its .param hd_write, wl_write and wln_write, sweeps the half-cells and the written cells.
    Then the start check of its whole cell, hold_snm_mv, read_snm_mv, droop_hold_snm_mv (the lower of
    the two write-phase rails) and the write margins. The levels are printed as wl_boost_mv,
    wln_boost_mv and hd_bias_mv."""
    from .snm import butterfly, read_table

    point, paths = Point.from_env(), Paths.from_env()
    header = spice.read_header(paths.header)
    title = f"{point.corner}: {point.process} {point.vdd:g} V {point.temp:g} C"
    body = (common.BENCHES / "writephase.sp").read_text()
    phase = spice.run(spice.compose(header, paths.netlist, [], body, f"una-sram write phase at {title}"),
                      paths.folder, "writephase", minutes=common.MINUTES)
    levels = phase.require(["wl_w", "wln_w", "hdb_w", "wl_boost_mv", "wln_boost_mv", "hd_bias_mv"])
    # the written row's cells start opposite to their data (even columns write 1): Q = 0 in even columns
    common.check_pairs(phase.values, [(f"q_s{b}", f"qb_s{b}", b % 2) for b in range(pattern.BITS)], point.vdd,
                       "write phase start check")
    body = (common.BENCHES / "butterfly.sp").read_text()
    body, count = WRITE_LEVELS.subn(f".param hd_write={levels['hdb_w']:.6g} wl_write={levels['wl_w']:.6g} "
                                    f"wln_write={levels['wln_w']:.6g}", body)
    if count != 1:
        raise UnaError("benches/butterfly.sp needs exactly one line '.param hd_write=.. wl_write=.. wln_write=..'")
    result = spice.run(spice.compose(header, paths.netlist, [], body, f"una-sram butterfly at {title}"),
                       paths.folder, "butterfly", minutes=common.MINUTES)
    vdd = point.vdd
    common.check_pairs(result.values, [("q_start", "qb_start", 0), ("q_end", "qb_end", 0)], vdd,
                 "butterfly start and hold check")

    def snm(name: str) -> float:
        table, _ = read_table(os.path.join(paths.folder, name))
        if table.shape[1] != 4:
            raise UnaError(f"{name}: {table.shape[1]} columns, expected x qa x qb")
        return butterfly(table[:, 0], table[:, 1], table[:, 2], table[:, 3]).snm * 1e3

    figures = {"hold_snm_mv": snm("hold.dat"), "read_snm_mv": snm("read.dat"),
               "droop_hold_snm_mv": min(snm("droop0.dat"), snm("droop1.dat"))}
    # A write sweep whose cell does not start in the state to change gives no write margin (the row
    # then has no value at this point, and fails); the SNM figures above stand on their own sweeps.
    margins = {}
    for name, to_one in (("write1_margin_mv", True), ("write0_margin_mv", False)):
        try:
            margins[name] = write_margin(os.path.join(paths.folder, name[:6] + ".dat"), vdd, to_one=to_one) * 1e3
        except UnaError as error:
            common.note(f"no {name}: {error}")
    figures |= margins
    if len(margins) == 2:
        figures["write_margin_mv"] = min(margins.values())
    figures |= {name: levels[name] for name in ("wl_boost_mv", "wln_boost_mv", "hd_bias_mv")}
    common.say(figures)
    return common.flush()


WRITE_START_MARGIN = 0.5


def write_margin(path: str, vdd: float, to_one: bool) -> float:
    """Static write margin from a BL sweep of a cell in the write phase (wrdata: BL q BL qb).

    Writing 1 (BL swept up from 0): vdd - the BL voltage where Q first rises through QB.
    Writing 0 (BL swept down from vdd): the BL voltage where Q first falls through QB.
    A cell that never flips gives minus the |Q - QB| left at the end of the sweep (volts)."""
    from .snm import read_table

    table, _ = read_table(path)
    if table.shape[1] != 4 or table.shape[0] < 5:
        raise UnaError(f"{path}: expected a sweep of BL with q and qb, found {table.shape[1]} columns and {table.shape[0]} rows")
    bl, q, qb = table[:, 0], table[:, 1], table[:, 3]
    # With the TG open on a rail-driven BL the old state is unique, but Q sits at the raised rail's
    # level, not at a supply: half a supply between Q and QB, in the old polarity, marks the state.
    start_ok = q[0] < qb[0] if to_one else q[0] > qb[0]
    if not start_ok or abs(q[0] - qb[0]) < WRITE_START_MARGIN * vdd:
        raise UnaError(f"{path}: the cell does not start in the state the write must change (Q {q[0]:.3g} V, QB {qb[0]:.3g} V)")
    flipped = (q >= qb) if to_one else (q <= qb)
    if not flipped.any():
        return -abs(q[-1] - qb[-1])
    i = int(flipped.argmax())
    # linear interpolation of the crossing between sweep points i-1 and i
    d0, d1 = (q[i - 1] - qb[i - 1]), (q[i] - qb[i])
    trip = bl[i - 1] + (bl[i] - bl[i - 1]) * (0 - d0) / (d1 - d0) if d1 != d0 else bl[i]
    return vdd - trip if to_one else trip


COMMANDS = {
    "butterfly": (cmd_butterfly, "command bench: write-phase levels, then butterfly SNM and write margin"),
}

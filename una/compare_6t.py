"""The comparison of una_bitcell with a standard 6T cell of the same device sizes (benches/compare_6t.sp).

python3 -m una compare-6t [FOLDER]: the post script of the deck. From the run's folder (default
$SIGNOFF_DIR) it reads run.log, checks that every written cell started in its state and ends in the
state its crossing says [R8], and prints hold_snm_6t_mv, hold_snm_una_mv, read_snm_6t_mv and
read_snm_una_mv from the four butterfly tables (una.snm: the largest square in the smaller lobe; 0 or
less for a monostable pair), then read_lobe_q1_6t_mv and read_lobe_q1_una_mv, the read butterflies'
lobe with Q = 1. The deck prints the write times itself.

python3 -m una plot-compare-6t --out PNG FOLDER [--title TEXT]: the hold and read butterflies of both
cells from one run's folder (needs matplotlib).
"""

from __future__ import annotations

import argparse
import os
from pathlib import Path
from typing import Dict, Sequence

from . import pattern, spice
from .corner import Point
from .errors import UnaError
from .snm import butterfly, read_table

# figure -> the deck's wrdata table (x qa x qb)
TABLES = {"hold_snm_6t_mv": "hold_6t.dat", "hold_snm_una_mv": "hold_una.dat",
          "read_snm_6t_mv": "read_6t.dat", "read_snm_una_mv": "read_una.dat"}
# write figure -> (start and end measures' prefix, 1 when the write gives Q = 1)
WRITES = {"write_time_6t_ns": ("6", 0), "write_time_6t_boost_ns": ("6b", 0), "write_time_una_ns": ("1", 1),
          "write_time_una_noassist_ns": ("n", 1), "write_time_una_boostonly_ns": ("b", 1),
          "write_time_una_write0_ns": ("0", 0)}


def _table(folder: str, name: str):
    table, _ = read_table(os.path.join(folder, name))
    if table.shape[1] != 4:
        raise UnaError(f"{name}: {table.shape[1]} columns, expected x qa x qb")
    return table


def snm_figures(folder: str) -> Dict[str, float]:
    """The four SNM figures, then the read butterflies' lobe with Q = 1 (the one a read through the
    una cell's single access device leaves at its hold size; the 6T's read disturbs both lobes)."""
    figures, lobes = {}, {}
    for figure, name in TABLES.items():
        t = _table(folder, name)
        result = butterfly(t[:, 0], t[:, 1], t[:, 2], t[:, 3])
        figures[figure] = result.snm * 1e3
        if figure.startswith("read_"):
            lobes[figure.replace("read_snm_", "read_lobe_q1_")] = result.lobe1 * 1e3
    return figures | lobes


def check_writes(result: spice.Result, vdd: float) -> None:
    """Every written cell starts in its old state; at the end it holds the new state when its write
    time was printed, and the old one when it was printed as failed (a cell that crossed after its
    window, or fell back, voids the run)."""
    bad = []
    for figure, (k, new) in WRITES.items():
        q0, qb0 = result.require([f"s{k}_q", f"s{k}_qb"]).values()
        q1, qb1 = result.require([f"e{k}_q", f"e{k}_qb"]).values()
        old = 1 - new
        if (q0 - qb0 if old else qb0 - q0) < pattern.START_MARGIN * vdd:
            bad.append(f"{figure}: start Q {q0:.3g} V, QB {qb0:.3g} V")
        if figure in result.failed:
            expect = old
        elif figure in result.values:
            expect = new
        else:
            raise UnaError(f"compare-6t: the deck printed no {figure}")
        if (q1 - qb1 if expect else qb1 - q1) < pattern.START_MARGIN * vdd:
            bad.append(f"{figure}: end Q {q1:.3g} V, QB {qb1:.3g} V, against its write time")
    if bad:
        raise UnaError("compare-6t: " + "; ".join(bad))


def cmd_compare_6t(argv: Sequence[str]) -> int:
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    vdd = Point.from_env().vdd
    path = os.path.join(folder, "run.log")
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise UnaError(f"cannot read {path}: {error.strerror}") from None
    check_writes(spice.parse_log(text), vdd)
    figures = snm_figures(folder)  # all computed before any is printed
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


def cmd_plot_compare_6t(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m una plot-compare-6t")
    parser.add_argument("folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise UnaError("plot-compare-6t needs matplotlib (python3 -m pip install matplotlib)") from None
    figures = snm_figures(args.folder)
    fig, axes = plt.subplots(1, 2, figsize=(8, 4.8), sharey=True)
    for ax, mode, title in ((axes[0], "hold", "hold: WL off"),
                            (axes[1], "read", "read: 6T both BLs at vdd, una TG NMOS alone")):
        # the 6T wide and pale under the una cell: where the curves are the same both show
        for cell, colour, width, label in (("6t", "tab:red", 3.5, "standard 6T"),
                                           ("una", "tab:blue", 1.2, "una_bitcell")):
            t = _table(args.folder, f"{mode}_{cell}.dat")
            alpha = 0.45 if cell == "6t" else 1.0
            ax.plot(t[:, 0], t[:, 1], color=colour, lw=width, alpha=alpha, label=f"{label}: Q against QB")
            ax.plot(t[:, 3], t[:, 2], color=colour, lw=width, alpha=alpha, ls="--",
                    label=f"{label}: QB against Q")
        ax.set_title(f"{title}\nSNM 6T {figures[mode + '_snm_6t_mv']:.1f} mV, "
                     f"una {figures[mode + '_snm_una_mv']:.1f} mV", fontsize=9)
        ax.set_xlabel("QB (V)")
        ax.set_aspect("equal")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("Q (V)")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=2, fontsize=8, frameon=False)
    if args.title:
        fig.suptitle(args.title, fontsize=9)
    fig.tight_layout(rect=(0, 0.16, 1, 0.95))
    fig.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")
    return 0


COMMANDS = {
    "compare-6t": (cmd_compare_6t, "post script of benches/compare_6t.sp: start and end states, SNM"),
    "plot-compare-6t": (cmd_plot_compare_6t, "plot the hold and read butterflies of both cells (PNG)"),
}

"""Command line of una: ``python3 -m una COMMAND [ARGS...]``.

Commands (COMMANDS is the dispatch table, gathered from the modules in COMMAND_MODULES: a new
module with its own COMMANDS is one more entry there):

  snm FILE [--single-scale] [--hold A,B] [--read A,B] [--droop A,B]
      Butterfly SNM from an ngspice ``wrdata`` table. A and B are inverter A's and
      inverter B's transfer curves, each given as (input, output) - B is mirrored
      here. Each is a vector number in the wrdata command (1 = first vector), or its
      name when the file has a header line (``set wr_vecnames``); a value
      ``OTHER.txt:A,B`` takes the curves from another file. Without
      --single-scale the table is as wrdata writes it: ``x1 y1 x2 y2 ...``; with it
      (``set wr_singlescale``): ``x y1 y2 ...``. Prints hold_snm_mv, read_snm_mv,
      droop_hold_snm_mv for the options given, in mV, negative or zero as computed
      for a monostable pair.

  pattern-stim OUTDIR [--t0 S] [--probe TEMPLATE] [--supply NAME]
      Writes the specification's pattern (80 cycles, from the inverse checkerboard)
      as OUTDIR/pattern_stim.sp (sources), pattern_ic.sp (.ic of every cell) and
      pattern_meas.sp (every .meas line), levels as {vdd} expressions, for a bench of
      another instance to include. TEMPLATE names a cell's storage nodes from {word},
      {bit} and {node} (q or qb; default xdut.xcol{bit}.{node}{word}). The project's
      own benches include the files that `decks` writes.

  The bench commands (pattern, march, access, trim, assist, butterfly, standby-post: one
  module each, una/bench_*.py), decks (una/decks.py), sigma-check (una/sigma_check.py)
  and the figures (una/plot.py).

Errors print ``una: error: MESSAGE`` on stderr and exit 2, with no figure.
"""

from __future__ import annotations

import argparse
import os
import sys
from typing import Callable, Dict, List, Optional, Sequence, Tuple

from . import (bench_access, bench_assist, bench_butterfly, bench_march, bench_pattern, bench_standby,
               bench_trim, compare_6t, datasheet, decks, model, plot, plot_datasheet, sigma_check)
from .errors import UnaError

# Modules whose COMMANDS join the table, in the order of the usage text.
COMMAND_MODULES = (bench_pattern, bench_march, bench_access, bench_trim, bench_assist, bench_butterfly,
                   bench_standby, model, compare_6t, decks, sigma_check, plot, plot_datasheet, datasheet)


def _fig(name: str, value: float) -> str:
    return f"{name} = {value:.6g}"


# ---------------------------------------------------------------- snm

def _curve_columns(spec: str, default_file: str, single_scale: bool):
    """(file, A's (xcol, ycol), B's (xcol, ycol)) from '[FILE:]A,B'."""
    from .snm import read_table

    path, _, pair = spec.rpartition(":")
    path = path or default_file
    parts = pair.split(",")
    if len(parts) != 2 or not all(p.strip() for p in parts):
        raise UnaError(f"curve option {spec!r} is not [FILE:]A,B")
    table, names = read_table(path)
    ncols = table.shape[1]
    if single_scale:
        nvec = ncols - 1
        cols = lambda k: (0, k)  # noqa: E731
    else:
        if ncols % 2:
            raise UnaError(f"{path}: {ncols} columns, not x y pairs (is it --single-scale?)")
        nvec = ncols // 2
        cols = lambda k: (2 * k - 2, 2 * k - 1)  # noqa: E731
    picked = []
    for p in parts:
        p = p.strip()
        if p.isdigit():
            k = int(p)
        elif names is not None:
            ycols = [cols(k)[1] for k in range(1, nvec + 1)]
            hits = [i + 1 for i, c in enumerate(ycols) if c < len(names) and names[c] == p]
            if len(hits) != 1:
                raise UnaError(f"{path}: no single vector named {p!r}")
            k = hits[0]
        else:
            raise UnaError(f"{path}: vector {p!r} is no number and the file has no names")
        if not 1 <= k <= nvec:
            raise UnaError(f"{path}: vector {k} out of 1..{nvec}")
        picked.append(cols(k))
    return table, picked


def cmd_snm(argv: Sequence[str]) -> int:
    from .snm import butterfly

    ap = argparse.ArgumentParser(prog="python3 -m una snm",
                                 description="butterfly SNM from an ngspice wrdata table")
    ap.add_argument("file")
    ap.add_argument("--single-scale", action="store_true",
                    help="the table is x y1 y2 ... (set wr_singlescale)")
    for opt, figure in (("--hold", "hold_snm_mv"), ("--read", "read_snm_mv"),
                        ("--droop", "droop_hold_snm_mv")):
        ap.add_argument(opt, metavar="[FILE:]A,B", help=f"curves of {figure}")
    args = ap.parse_args(argv)
    jobs = [(figure, spec) for figure, spec in (("hold_snm_mv", args.hold),
                                                 ("read_snm_mv", args.read),
                                                 ("droop_hold_snm_mv", args.droop))
            if spec is not None]
    if not jobs:
        raise UnaError("snm: give at least one of --hold, --read, --droop")
    lines = []
    for figure, spec in jobs:  # compute all first: no figure is printed before an error
        table, ((xa, ya), (xb, yb)) = _curve_columns(spec, args.file, args.single_scale)
        result = butterfly(table[:, xa], table[:, ya], table[:, xb], table[:, yb])
        lines.append(_fig(figure, result.snm * 1e3))
    print("\n".join(lines))
    return 0


# ---------------------------------------------------------------- pattern-stim

def cmd_pattern_stim(argv: Sequence[str]) -> int:
    from . import pattern

    ap = argparse.ArgumentParser(prog="python3 -m una pattern-stim",
                                 description="write the pattern's sources, .ic and measures")
    ap.add_argument("outdir")
    ap.add_argument("--t0", type=float, default=0.0, help="idle time before the first cycle, in s (default 0)")
    ap.add_argument("--probe", default=pattern.DEFAULT_TEMPLATE,
                    help="storage node template with {word}, {bit} and {node}")
    ap.add_argument("--supply", default="vvdd", help="supply source for the average current")
    args = ap.parse_args(argv)
    probe = pattern.probe_from_template(args.probe)
    ops = pattern.checkerboard_ops()
    state = pattern.initial_state()
    texts = {
        "pattern_stim.sp": pattern.stimulus(ops, args.t0),
        "pattern_ic.sp": pattern.ic_lines(state, probe),
        "pattern_meas.sp": pattern.measure_lines(ops, probe, args.t0, state, supply=args.supply),
    }
    try:
        os.makedirs(args.outdir, exist_ok=True)
        for name, text in texts.items():
            with open(os.path.join(args.outdir, name), "w", encoding="utf-8") as f:
                f.write(text)
    except OSError as e:
        raise UnaError(f"cannot write to {args.outdir!r}: {e.strerror}") from None
    for name in texts:
        print(f"wrote {os.path.join(args.outdir, name)}")
    print(f"tran stop time {pattern.stop_time(ops, args.t0):.9g} s")
    return 0


# ---------------------------------------------------------------- dispatch

COMMANDS: Dict[str, Tuple[Callable[[Sequence[str]], int], str]] = {
    "snm": (cmd_snm, "butterfly SNM from a wrdata table"),
    "pattern-stim": (cmd_pattern_stim, "write the pattern's sources, .ic and measures"),
}
for _module in COMMAND_MODULES:
    COMMANDS.update(_module.COMMANDS)


def _usage() -> str:
    rows = "\n".join(f"  {name:14s} {text}" for name, (_, text) in COMMANDS.items())
    return f"usage: python3 -m una COMMAND [ARGS...]\ncommands:\n{rows}\n"


def main(argv: Optional[List[str]] = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        sys.stdout.write(_usage())
        return 0 if argv else 2
    name, rest = argv[0], argv[1:]
    if name not in COMMANDS:
        sys.stderr.write(f"una: error: unknown command {name!r}\n" + _usage())
        return 2
    try:
        return COMMANDS[name][0](rest)
    except UnaError as e:
        sys.stdout.flush()
        sys.stderr.write(f"una: error: {e}\n")
        return 2


if __name__ == "__main__":
    sys.exit(main())

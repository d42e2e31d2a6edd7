"""Plots for the datasheet: the butterfly curves of every mismatch sample of a butterfly run.

python3 -m una plot-butterfly --out doc/butterfly.png RUNFOLDER: RUNFOLDER holds one folder per
sample (signoff's spec/butterfly/<point>_sample_<n>/), each with hold.dat and read.dat as
benches/butterfly.sp writes them. Needs matplotlib (make butterfly only; the tests do not).
"""

from __future__ import annotations

import argparse
from pathlib import Path
from typing import Sequence

from .errors import UnaError
from .snm import read_table


def cmd_plot_butterfly(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m una plot-butterfly")
    parser.add_argument("folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--point", default="", help="only sample folders whose name starts with this")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise UnaError("plot-butterfly needs matplotlib (python3 -m pip install matplotlib)") from None
    runs = sorted(p for p in Path(args.folder).iterdir() if p.is_dir() and p.name.startswith(args.point)
                  and (p / "hold.dat").is_file() and (p / "read.dat").is_file())
    if not runs:
        raise UnaError(f"no sample folder with hold.dat and read.dat under {args.folder}")
    fig, axes = plt.subplots(1, 2, figsize=(8, 4), sharey=True)
    for ax, name, title in ((axes[0], "hold.dat", "hold"), (axes[1], "read.dat", "read (TG NMOS only)")):
        for run in runs:
            table, _ = read_table(str(run / name))
            x, qa, qb = table[:, 0], table[:, 1], table[:, 3]
            ax.plot(x, qa, color="tab:blue", lw=0.6, alpha=0.5)
            ax.plot(qb, x, color="tab:red", lw=0.6, alpha=0.5)
        ax.set_title(f"{title}, {len(runs)} samples")
        ax.set_xlabel("QB (V)")
        ax.set_aspect("equal")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("Q (V)")
    fig.suptitle(f"una_bitcell butterfly curves: {Path(args.folder).name} {args.point}".strip())
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    print(f"wrote {args.out} from {len(runs)} samples")
    return 0


COMMANDS = {"plot-butterfly": (cmd_plot_butterfly, "plot the butterfly curves of a run's samples (PNG)")}

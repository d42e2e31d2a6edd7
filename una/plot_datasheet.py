"""The datasheet's plots from a sign-off run's bench folders.

python3 -m una plot-datasheet --out doc SPECFOLDER: SPECFOLDER is a run's spec folder (signoff's
build/signoff/una_sram/spec, or build/signoff/una_sram.sim.BENCH/spec of `signoff sim`), holding
BENCH/POINT/command.log for the benches pattern, trim and model, POINT as signoff names it
(<corner>_temp_<T>_vdd_<V>). It writes, for each bench whose folder is there:
  access_write.png  read access and write time of the pattern against supply and temperature, each corner
  pattern_map.png   the pattern's bit errors at the 20 points (pass/fail map)
  virgnd.png        virGND in a write with the held code against temperature, each corner and supply
  model_access.png  the model's read access against the transistors' at each point
A point whose bench printed no figure (an error) is marked as such, never drawn as a value.
Needs matplotlib (a make target by hand; the tests do not).
"""

from __future__ import annotations

import argparse
import re
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .errors import UnaError

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
POINTS = [(0.45, 0.0), (0.45, 70.0), (0.55, 0.0), (0.55, 70.0)]
_POINT = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>[-\d.]+)_vdd_(?P<vdd>[\d.]+)$")
_FIG = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")


def read_bench(folder: Path) -> Dict[Tuple[str, float, float], Optional[Dict[str, float]]]:
    """(corner, vdd, temp) -> figures of command.log, or None where the bench printed an error."""
    out: Dict[Tuple[str, float, float], Optional[Dict[str, float]]] = {}
    if not folder.is_dir():
        return out
    for point in sorted(folder.iterdir()):
        m = _POINT.match(point.name)
        log = point / "command.log"
        if not m or not log.is_file():
            continue
        text = log.read_text(errors="replace")
        figures = {}
        for line in text.splitlines():
            f = _FIG.match(line)
            if f:
                figures[f["name"]] = float(f["value"])
        failed = "una: error" in text or not figures
        out[(m["corner"], float(m["vdd"]), float(m["temp"]))] = None if failed else figures
    return out


def _label(vdd: float, temp: float) -> str:
    return f"{vdd:g} V\n{temp:g} C"


def plot_access(plt, data, out: Path) -> None:
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for ax, name, title, limit in ((axes[0], "read_access_us", "read access (clk to dout, reads of 0)", 2.0),
                                   (axes[1], "write_time_us", "write time (clk to Q/QB crossing)", 1.0)):
        for c in CORNERS:
            xs, ys, miss = [], [], []
            for k, (v, t) in enumerate(POINTS):
                figs = data.get((c, v, t))
                if figs is None or name not in figs:
                    miss.append(k)
                else:
                    xs.append(k)
                    ys.append(figs[name])
            ax.plot(xs, ys, "o-", color=COLOURS[c], label=c, ms=4)
            ax.plot(miss, [0.0] * len(miss), "x", color=COLOURS[c], ms=7)
        ax.axhline(limit, color="grey", ls="--", lw=1)
        ax.set_xticks(range(len(POINTS)), [_label(v, t) for v, t in POINTS])
        ax.set_ylabel("us")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    fig.suptitle("una_sram pattern, held trim code (x: no figure, the pattern had failed writes or reads)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_map(plt, data, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5.2, 3.2))
    for i, c in enumerate(CORNERS):
        for k, (v, t) in enumerate(POINTS):
            figs = data.get((c, v, t))
            if figs is None or "bit_errors" not in figs:
                colour, text = "lightgrey", "no run"
            else:
                errors = int(figs["bit_errors"])
                colour, text = ("tab:green", "0") if errors == 0 else ("tab:red", str(errors))
            ax.add_patch(plt.Rectangle((k, i), 0.95, 0.95, color=colour))
            ax.text(k + 0.47, i + 0.47, text, ha="center", va="center", fontsize=8, color="white")
    ax.set_xlim(0, len(POINTS))
    ax.set_ylim(0, len(CORNERS))
    ax.set_xticks([k + 0.47 for k in range(len(POINTS))], [_label(v, t) for v, t in POINTS])
    ax.set_yticks([i + 0.47 for i in range(len(CORNERS))], CORNERS)
    ax.invert_yaxis()
    ax.set_title("pattern bit errors (green: 0, red: bits in error)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_virgnd(plt, data, out: Path) -> None:
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for ax, vdd in zip(axes, (0.45, 0.55)):
        for c in CORNERS:
            xs, ys = [], []
            for t in (0.0, 70.0):
                figs = data.get((c, vdd, t))
                if figs is not None and "virgnd_mv" in figs:
                    xs.append(t)
                    ys.append(figs["virgnd_mv"])
            code = ""
            for t in (0.0, 70.0):
                figs = data.get((c, vdd, t))
                if figs is not None and "trim_code" in figs:
                    code = f" (code {int(figs['trim_code'])})"
            ax.plot(xs, ys, "o-", color=COLOURS[c], label=c + code, ms=4)
        ax.axhspan(70, 110, color="tab:green", alpha=0.1)
        ax.set_title(f"virGND in a write, held code, {vdd:g} V", fontsize=9)
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("mV")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_model(plt, data, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5.2, 3.6))
    for c in CORNERS:
        for k, (v, t) in enumerate(POINTS):
            figs = data.get((c, v, t))
            if figs is None:
                continue
            ax.plot(figs["transistor_read_access_us"], figs["model_read_access_us"], "o", color=COLOURS[c],
                    label=c if k == 0 or not any(data.get((c, vv, tt)) for vv, tt in POINTS[:k]) else None, ms=4)
    lim = ax.get_xlim()[1]
    ax.plot([0, lim], [0, lim], color="grey", lw=1)
    ax.fill_between([0, lim], [0, 0.8 * lim], [0, 1.2 * lim], color="tab:green", alpha=0.1)
    ax.set_xlabel("transistors, access bench (us)")
    ax.set_ylabel("model (us)")
    ax.set_title("read access: real-number model against transistors (band: 20%)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def cmd_plot_datasheet(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m una plot-datasheet")
    parser.add_argument("spec", nargs="+", help="spec folders of runs (later ones add benches)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise UnaError("plot-datasheet needs matplotlib (python3 -m pip install matplotlib)") from None
    out = Path(args.out)
    made: List[str] = []
    for bench, name, plot in (("pattern", "access_write.png", plot_access), ("pattern", "pattern_map.png", plot_map),
                              ("trim", "virgnd.png", plot_virgnd), ("model", "model_access.png", plot_model)):
        data = {}
        for spec in args.spec:
            data.update(read_bench(Path(spec) / bench))
        if not data:
            continue
        plot(plt, data, out / name)
        made.append(f"{name} ({bench}, {len(data)} points)")
    if not made:
        raise UnaError(f"no pattern, trim or model folder with command.log under {' '.join(args.spec)}")
    print("wrote " + ", ".join(made))
    return 0


COMMANDS = {"plot-datasheet": (cmd_plot_datasheet, "the datasheet's plots from a run's bench folders (PNG)")}

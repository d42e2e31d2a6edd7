"""The datasheet's tables of every row at every point, from a sign-off run.

python3 -m una datasheet-tables --run NAME SPECFOLDER [SPECFOLDER ...] > table.md

Rows and limits come from signoff/una_sram.limits.toml (the locked rows) and signoff/una_sram.toml
(the project's rows); the points of a row are its corners (all five where it names none) times its
`at` values. A row's figure at a point is read from the run's folders: a sampled row (samples =
40) from values.csv (read_snm: the lowest of the samples; a 3-sigma row: mean - 3 sigma, the lower
of the two bounds signoff writes), every other row from BENCH/POINT/command.log (`name = number`).
A point whose bench printed an error or no such figure is written 'no figure', with the error's
first words. Later SPECFOLDERs add benches (a model run beside a whole run). The margin is the
distance to the limit, positive where the row is met. Each table says what was simulated: the
column extracted with the other blocks as schematics (transistors), the cell's schematic, or the
model against the transistors.
"""

from __future__ import annotations

import argparse
import csv
import re
import tomllib
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .errors import UnaError

ROOT = Path(__file__).resolve().parent.parent
ALL_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
_FIG = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")
WHAT = {
    "butterfly": "schematic cell (una_bitcell) on the write phase's real rails",
    "model": "real-number model against the transistors (column extracted)",
}
# Figures printed beside a row's own, per bench (same run folder, same point).
EXTRA = {"model": ["model_read_access_us", "transistor_read_access_us"]}
DEFAULT_WHAT = "transistors: the column extracted, una_predec and una_hdbias as schematics"


def rows() -> List[dict]:
    specs = []
    for path in (ROOT / "signoff" / "una_sram.limits.toml", ROOT / "signoff" / "una_sram.toml"):
        with open(path, "rb") as f:
            specs += tomllib.load(f).get("spec", [])
    return specs


def corners() -> Dict[str, dict]:
    with open(ROOT / "signoff" / "una_sram.limits.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def _list(x) -> list:
    return x if isinstance(x, list) else [x]


def points(spec: dict) -> List[Tuple[str, Optional[float], Optional[float]]]:
    at = spec.get("at", {})
    out = []
    for c in spec.get("corners", ALL_CORNERS):
        for v in _list(at.get("vdd", None)):
            for t in _list(at.get("temp", None)):
                out.append((c, v, t))
    return out


def folder_name(corner: str, vdd, temp) -> str:
    name = corner
    if temp is not None:
        name += f"_temp_{temp:g}"
    if vdd is not None:
        name += f"_vdd_{vdd:g}"
    return name


def where_text(corner: str, vdd, temp) -> str:
    base = corners()[corner]
    v = base["vdd"] if vdd is None else vdd
    t = base["temp"] if temp is None else temp
    return f"{corner} {v:g} V {t:g} C"


ALSO: Dict[str, str] = {}  # spec folder -> the name of its run, for values taken from it (--also)


def bench_figure(specs: Sequence[Path], bench: str, name: str, point) -> Tuple[Optional[float], str]:
    for spec in reversed(specs):
        tag = f"[{ALSO[str(spec)]}]" if str(spec) in ALSO else ""
        folder = spec / bench / folder_name(*point)
        log = next((folder / n for n in ("command.log", "run.log") if (folder / n).is_file()), None)
        if log is None:
            if folder.is_dir():
                return None, f"{bench} left no log with figures (it did not finish)"
            continue
        text = log.read_text(errors="replace")
        for line in reversed(text.splitlines()):
            m = _FIG.match(line)
            if m and m["name"] == name:
                return float(m["value"]), tag
        err = next((ln for ln in text.splitlines() if ln.startswith("una: error")), "")
        if err:
            return None, err[len("una: error: "):][:80].rstrip() + "..."
        return None, f"{bench} printed no {name}"
    return None, "not run"


def sampled_figure(specs: Sequence[Path], spec: dict, point) -> Tuple[Optional[float], str]:
    where = where_text(*point).split()
    for folder in reversed(specs):
        path = folder / "values.csv"
        if not path.is_file():
            continue
        values = []
        with open(path) as f:
            for r in csv.DictReader(f):
                if r["row"] != spec["name"]:
                    continue
                w = r["where"]
                corner_ok = w.split()[0] == point[0]
                vdd_ok = point[1] is None or f"vdd={point[1]:g}" in w
                temp_ok = point[2] is None or f"temp={point[2]:g}" in w
                if corner_ok and vdd_ok and temp_ok:
                    values.append(float(r["value"]))
        if values:
            if spec.get("statistic"):  # signoff writes the two bounds mean -/+ 3 sigma of the samples
                return min(values), f"mean - 3 sigma of {spec['samples']} samples"
            what = "lowest" if "min" in spec else "highest"
            return (min(values) if "min" in spec else max(values)), f"{what} of {len(values)}"
    return None, "not in values.csv"


def margin(spec: dict, value: float) -> float:
    if "min" in spec and "max" in spec:
        return min(value - spec["min"], spec["max"] - value)
    if "min" in spec:
        return value - spec["min"]
    return spec["max"] - value


def limit_text(spec: dict) -> str:
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g}..{spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    if "max" in spec:
        return f"<= {spec['max']:g}"
    return "reported"


def table(specs: Sequence[Path], spec: dict, run: str) -> str:
    bench, figure = spec["figure"].split(".", 1)
    unit = spec.get("unit", "")
    extra = EXTRA.get(bench, [])
    head = "".join(f" {name} |" for name in extra)
    lines = [f"**{spec['name']}** ({spec.get('about', '').rstrip('.')}); limit {limit_text(spec)} {unit}"
             f"{' (stretch: printed, gating nothing)' if spec.get('stretch') else ''}; "
             f"{WHAT.get(bench, DEFAULT_WHAT)}; run {run}.", "",
             f"| point | {figure} ({unit}) | margin | verdict |{head}", "|---|---|---|---|" + "---|" * len(extra)]
    for point in points(spec):
        if spec.get("samples"):
            value, note = sampled_figure(specs, spec, point)
        else:
            value, note = bench_figure(specs, bench, figure, point)
        where = where_text(*point)
        cells = ""
        for name in extra:
            v, _ = bench_figure(specs, bench, name, point)
            cells += f" {v:.4g} |" if v is not None else " - |"
        if value is None:
            lines.append(f"| {where} | no figure: {note} | - | not met |{cells}")
            continue
        shown = f"{value:.4g}" + (f" ({note})" if note else "")
        if "min" not in spec and "max" not in spec:
            lines.append(f"| {where} | {shown} | - | reported |{cells}")
            continue
        m = margin(spec, value)
        lines.append(f"| {where} | {shown} | {m:+.4g} | {'met' if m >= 0 else 'missed'} |{cells}")
    return "\n".join(lines) + "\n"


def cmd_datasheet_tables(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m una datasheet-tables")
    parser.add_argument("spec", nargs="+")
    parser.add_argument("--run", required=True, help="the name of the run, as the datasheet cites it")
    parser.add_argument("--rows", default="", help="comma-separated row names (default: every row)")
    parser.add_argument("--skip", default="", help="comma-separated row names to leave out")
    parser.add_argument("--into", default="", help="write between the markers '<!-- MARKER: generated ...' and "
                        "'<!-- end of MARKER -->' of this file instead of printing")
    parser.add_argument("--marker", default="tables")
    parser.add_argument("--also", action="append", default=[], metavar="NAME=FOLDER",
                        help="a later run's spec folder whose values are marked [NAME]")
    args = parser.parse_args(argv)
    specs = [Path(s) for s in args.spec]
    for item in args.also:
        name, _, folder = item.partition("=")
        if not name or not folder:
            raise UnaError(f"--also {item!r}: NAME=FOLDER expected")
        ALSO[folder] = name
        specs.append(Path(folder))
    for s in specs:
        if not s.is_dir():
            raise UnaError(f"{s} is not a run's spec folder")
    wanted = [r for r in args.rows.split(",") if r]
    skipped = [r for r in args.skip.split(",") if r]
    out = []
    for spec in rows():
        if (wanted and spec["name"] not in wanted) or spec["name"] in skipped:
            continue
        out.append(table(specs, spec, args.run))
    if not out:
        raise UnaError("no row to write")
    text = "\n".join(out)
    if not args.into:
        print(text, end="")
        return 0
    path = Path(args.into)
    doc = path.read_text()
    start = re.search(rf"^<!-- {re.escape(args.marker)}: generated by .*-->\n", doc, re.M)
    end = re.search(rf"^<!-- end of {re.escape(args.marker)} -->$", doc, re.M)
    if not start or not end or end.start() < start.end():
        raise UnaError(f"{path} has no '<!-- {args.marker}: generated by ...' and '<!-- end of {args.marker} -->' markers")
    path.write_text(doc[:start.end()] + "\n" + text + "\n" + doc[end.start():])
    print(f"wrote {len(out)} tables into {path}")
    return 0


COMMANDS = {"datasheet-tables": (cmd_datasheet_tables, "the datasheet's tables of every row at every point")}

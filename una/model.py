"""The model bench: the real-number SystemVerilog model of una-sram held to the transistors (row
model_read_access, figure model.read_access_error_pct).

At the sign-off point (SIGNOFF_* variables, nominal devices):
  1. Block simulations give the model's parameters, each on the blocks it names (signoff's header
     and netlist, the column extracted):
       benches/model_column.sp  the extracted column: the net current that BL sees in the hardest
                                read of 0, i_net(V) over the swing, the read buffer's trip point
                                v_trip, the BL capacitance c_bl, and what the drawn column puts on
                                each control line against its leaf schematics;
       benches/model_predec.sp  una_predec on those loads: the WL's effective opening in a read
                                (t_wl) and its delay in a write (t_wlw), the written cell's flip
                                after its WL (t_flip);
       benches/model_buffer.sp  the extracted column's read buffer on a BL ramp at the read's rate:
                                the delay from BL at v_trip to dout at vdd/2 (t_buf);
       benches/hdbias.sp        una_hdbias at the held code: its settling after gen_en (t_settle).
     The effective read current of the swing is i_read = (vdd - v_trip) / integral(dV / i_net(V))
     from v_trip to vdd, so that c_bl (vdd - v_trip) / i_read is the time the column takes to bring
     BL from vdd to the trip point at that current.
  2. The model (model/*.sv) runs in Icarus with those parameters: its own testbench writes and reads
     a pattern, fails on any unknown output after reset, and prints model_read_access_us.
  3. The transistors' access bench (una's access bench: trim search, benches/access.sp with the code
     held) gives read_access_us.
  4. read_access_error_pct = 100 |model - transistors| / transistors.
A block simulation or the access bench that fails, a measure that found nothing, or a model run that
fails voids the figures (UnaError): no error figure is printed then.
"""

from __future__ import annotations

import math
import os
import shutil
import subprocess
from pathlib import Path
from typing import Dict, List, Sequence, Tuple

from . import bench_access, bench_common, pattern, spice
from .corner import Paths, Point
from .errors import UnaError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
MODEL_SOURCES = ["una_sram_model.sv", "una_model_array.sv", "una_model_read.sv", "una_model_write.sv",
                 "una_model_check.sv", "tb_una_sram.sv"]
MINUTES = 10.0  # guard against a hung block run
ICARUS_MINUTES = 2.0


def _deck(point: Point, paths: Paths, name: str, params: Dict[str, float] | None = None,
          extra: Sequence[str] = ()) -> str:
    # A plain deck: its first line is its title (compose writes one), and a closing .end goes.
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    body = "\n".join(lines) + "\n"
    for key, value in (params or {}).items():
        line = f".param {key}="
        if line not in body:
            raise UnaError(f"benches/{name}.sp has no '.param {key}=' line to set")
        lines = body.splitlines()
        for i, text in enumerate(lines):
            if text.startswith(".param ") and f" {key}=" in f" {text[7:]}":
                words = text[7:].split()
                words = [f"{key}={value:.6g}" if w.startswith(f"{key}=") else w for w in words]
                lines[i] = ".param " + " ".join(words)
        body = "\n".join(lines) + "\n"
    header = spice.read_header(paths.header)
    return spice.compose(header, paths.netlist, list(extra), body,
                         f"una-sram {name} at {point.corner}: {point.process} {point.vdd:g} V {point.temp:g} C")


LINES = ("wl", "wln", "pre", "wph", "wphb", "gen")


def line_loads(column: Dict[str, float]) -> Dict[str, float]:
    """The .param values of benches/model_predec.sp (farads) from the capacitances model_column.sp
    measured (fF): a column's wiring on each control line (extracted less schematic, at least 0),
    and an unselected row's 16 extracted columns on its WL and WLN."""
    loads = {f"c_{n}_x": max(0.0, column[f"c_{n}_col_ff"] - column[f"c_{n}_sch_ff"]) * 1e-15 for n in LINES}
    loads["c_wl_row"] = 16 * column["c_wl_col_ff"] * 1e-15
    loads["c_wln_row"] = 16 * column["c_wln_col_ff"] * 1e-15
    return loads


def read_charge(point: Point, column: Dict[str, float]) -> float:
    """The charge (C) that the read must take from BL: c_bl (vdd - v_trip), scaled by i_net(vdd) / i_read
    (the cell alone on a held BL carries i_net(vdd); the fight grows as BL falls)."""
    return column["c_bl_ff"] * 1e-15 * (point.vdd - column["v_trip_v"]) * column["i_net_vdd_na"] / column["i_read_na"]


def predec_params(point: Point, paths: Paths, column: Dict[str, float]) -> Dict[str, float]:
    params = line_loads(column)
    params["q_read_target"] = read_charge(point, column)
    deck = _deck(point, paths, "model_predec", params)
    result = spice.run(deck, paths.folder, "model_predec", minutes=MINUTES)
    out = result.require(["t_read_charge_ns", "t_wl_read_ns", "t_wl_write_ns", "t_wl_rise_read_ns", "wl_write_v", "wln_write_v",
                          "t_flip_ns"])
    out["t_wl_eff_ns"] = out["t_read_charge_ns"] - column["t_bl_ns"]
    if out["t_wl_eff_ns"] <= 0 or out["t_wl_read_ns"] <= 0 or out["t_wl_write_ns"] <= 0 or out["t_flip_ns"] <= 0:
        raise UnaError(f"model_predec: a delay is not positive: {out}")
    return out


def effective_current(table: List[Tuple[float, float]], vdd: float, v_trip: float) -> float:
    """i_read in A: (vdd - v_trip) / integral from v_trip to vdd of dV / i_net(V), trapezoids on the
    sweep's points (linearly interpolated at the two ends). Every i_net in the span must be positive:
    a column that does not pull BL down at some level has no read of 0 at all."""
    if not 0 < v_trip < vdd:
        raise UnaError(f"read trip point {v_trip:.4g} V is not inside 0..{vdd:g} V")
    pts = sorted(table)

    def at(v: float) -> float:
        for (v0, i0), (v1, i1) in zip(pts, pts[1:]):
            if v0 <= v <= v1:
                return i0 + (i1 - i0) * (v - v0) / (v1 - v0) if v1 > v0 else i0
        raise UnaError(f"BL level {v:.4g} V is outside the swept table")

    grid = [v_trip] + [v for v, _ in pts if v_trip < v < vdd] + [vdd]
    total = 0.0
    for a, b in zip(grid, grid[1:]):
        ia, ib = at(a), at(b)
        if ia <= 0 or ib <= 0:
            raise UnaError(f"the column's net current at BL {a:.3g}..{b:.3g} V is not a discharge "
                           f"({ia:.3g}, {ib:.3g} A): no read of 0")
        total += (b - a) * 0.5 * (1.0 / ia + 1.0 / ib)
    return (vdd - v_trip) / total


def read_dc_table(path: Path, vdd: float) -> List[Tuple[float, float]]:
    """(BL level, i_net) from model_column_dc.dat; the selected cell must keep its 0 over the sweep."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise UnaError(f"cannot read {path}: {error.strerror}") from None
    table = []
    for n, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        cols = line.split()
        if len(cols) != 8:
            raise UnaError(f"{path.name} line {n}: {len(cols)} columns, 8 expected")
        v, i, q, qb = float(cols[0]), float(cols[1]), float(cols[5]), float(cols[7])
        if q > qb:
            raise UnaError(f"{path.name}: the read cell lost its 0 at BL {v:.3g} V (Q {q:.3g} V, QB {qb:.3g} V)")
        table.append((v, i))
    if len(table) < 10:
        raise UnaError(f"{path.name}: {len(table)} sweep points")
    return table


def column_params(point: Point, paths: Paths) -> Dict[str, float]:
    result = spice.run(_deck(point, paths, "model_column"), paths.folder, "model_column", minutes=MINUTES)
    out = result.require(["v_trip_v", "c_bl_ff", "i_net_vdd_na", "i_net_trip_na"]
                         + [f"c_{n}_{w}_ff" for n in LINES for w in ("col", "sch")])
    table = read_dc_table(Path(paths.folder) / "model_column_dc.dat", point.vdd)
    out["i_read_na"] = effective_current(table, point.vdd, out["v_trip_v"]) * 1e9
    if not out["c_bl_ff"] > 0:
        raise UnaError(f"model_column: BL capacitance {out['c_bl_ff']:.4g} fF is not positive")
    out["t_bl_ns"] = out["c_bl_ff"] * (point.vdd - out["v_trip_v"]) / out["i_read_na"] * 1e3
    return out


def buffer_params(point: Point, paths: Paths, column: Dict[str, float]) -> Dict[str, float]:
    fall = point.vdd * column["c_bl_ff"] * 1e-15 / (column["i_read_na"] * 1e-9)
    deck = _deck(point, paths, "model_buffer", {"bl_fall": fall, "v_trip": column["v_trip_v"]})
    result = spice.run(deck, paths.folder, "model_buffer", minutes=MINUTES)
    return {"t_buf_ns": result.get("t_buf_ns"), "bl_fall_ns": fall * 1e9}


def generator_params(point: Point, paths: Paths, code: int) -> Dict[str, float]:
    deck = _deck(point, paths, "hdbias", {"code": code})
    result = spice.run(deck, paths.folder, "model_hdbias", minutes=MINUTES)
    return {"t_settle_ns": result.get("settle_us") * 1e3, "hd_bias_mv": result.get("hd_bias_mv")}


def run_model(point: Point, paths: Paths, params: Dict[str, float]) -> Dict[str, float]:
    """Icarus: compile model/ with the parameters as top-level parameters of tb_una_sram, run it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise UnaError(f"{tool} not found on PATH (Icarus Verilog runs the model)")
    sources = [str(MODEL / name) for name in MODEL_SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise UnaError(f"model source {source} is missing")
    folder = Path(paths.folder)
    binary = folder / "model.vvp"
    args = ["iverilog", "-g2012", "-o", str(binary), "-s", "tb_una_sram"]
    args += [f"-Ptb_una_sram.{key}={value:.9g}" for key, value in params.items()]
    log = folder / "model.log"
    with open(log, "w") as out:
        out.write("$ " + " ".join(args + sources) + "\n")
        out.flush()
        compiled = subprocess.run(args + sources, stdout=out, stderr=subprocess.STDOUT, timeout=ICARUS_MINUTES * 60)
        if compiled.returncode != 0:
            raise UnaError(f"iverilog failed on the model (exit {compiled.returncode}); see {log}")
        out.write(f"$ vvp -n {binary}\n")
        out.flush()
        try:
            ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                 timeout=ICARUS_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise UnaError(f"the model's run timed out after {ICARUS_MINUTES:g} min") from None
    text = log.read_text()
    if ran.returncode != 0 or "FATAL" in text.upper():
        raise UnaError(f"the model's testbench failed (exit {ran.returncode}); see {log}")
    figures = spice.parse_log("\n".join(line for line in text.splitlines() if not line.startswith("$ ")))
    out = figures.require(["model_read_access_us", "model_write_time_us", "model_bit_errors"])
    if out["model_bit_errors"] != 0:
        raise UnaError(f"the model's testbench counted {out['model_bit_errors']:g} bit errors")
    return out


def transistor_access(point: Point, paths: Paths) -> Tuple[float, float, int]:
    """(read_access_us, write_time_us, code) of the access bench at the point, as `una access`."""
    code = bench_common.search_trim(point, paths).code
    ops, state = bench_access.access_case()
    result = bench_common.run_bench(point, paths, "access", code)
    report = pattern.check(ops, state, result.values, point.vdd)
    missing = [str(e) for e in report.errors if e.kind != "data"] + [str(e) for e in report.write_errors]
    if missing or report.access_failures or report.read_access_us is None:
        raise UnaError(f"access bench at {point.corner}: {len(missing)} reads or writes did not happen, so the "
                       f"transistors give no read access to hold the model to: " + "; ".join(missing[:4]))
    return report.read_access_us, report.write_time_us, code


def cmd_model(argv: Sequence[str]) -> int:
    """read_access_error_pct at the point, with the model's parameters and both read access times."""
    if argv:
        raise UnaError("model takes no arguments (the point comes from SIGNOFF_*)")
    point, paths = Point.from_env(), Paths.from_env()
    if point.mismatch:
        raise UnaError("the model bench runs on nominal devices (no samples)")
    transistors, write_t, code = transistor_access(point, paths)
    col = column_params(point, paths)
    pre = predec_params(point, paths, col)
    buf = buffer_params(point, paths, col)
    gen = generator_params(point, paths, code)
    params = {
        "VDD_V": point.vdd, "C_BL_FF": col["c_bl_ff"], "I_READ_NA": col["i_read_na"], "V_TRIP_V": col["v_trip_v"],
        "T_WL_NS": pre["t_wl_eff_ns"], "T_BUF_NS": buf["t_buf_ns"], "T_WLW_NS": pre["t_wl_write_ns"],
        "T_FLIP_NS": pre["t_flip_ns"], "T_SETTLE_NS": gen["t_settle_ns"],
    }
    model = run_model(point, paths, params)
    error = 100.0 * abs(model["model_read_access_us"] - transistors) / transistors
    figures = {f"param_{k.lower()}": v for k, v in params.items()}
    figures.update({"t_bl_ns": col["t_bl_ns"], "i_net_vdd_na": col["i_net_vdd_na"], "i_net_trip_na": col["i_net_trip_na"],
                    "t_read_charge_ns": pre["t_read_charge_ns"], "t_wl_read_ns": pre["t_wl_read_ns"], "t_wl_rise_read_ns": pre["t_wl_rise_read_ns"], "wl_write_v": pre["wl_write_v"],
                    "wln_write_v": pre["wln_write_v"], "hd_bias_mv": gen["hd_bias_mv"],
                    "model_read_access_us": model["model_read_access_us"],
                    "model_write_time_us": model["model_write_time_us"],
                    "transistor_read_access_us": transistors, "transistor_write_time_us": write_t,
                    "write_time_error_pct": 100.0 * abs(model["model_write_time_us"] - write_t) / write_t,
                    "read_access_error_pct": error})
    bench_common.say(figures)
    return bench_common.flush()


PARAM_NAMES = ("VDD_V", "C_BL_FF", "I_READ_NA", "V_TRIP_V", "T_WL_NS", "T_BUF_NS", "T_WLW_NS", "T_FLIP_NS",
               "T_SETTLE_NS")


def cmd_model_params(argv: Sequence[str]) -> int:
    """NAME=VALUE for model/Makefile's PARAMS, from the command.log of a model bench run."""
    if len(argv) != 1:
        raise UnaError("usage: python3 -m una model-params RUNFOLDER (a model bench point's folder)")
    log = Path(argv[0]) / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise UnaError(f"cannot read {log}: {error.strerror}") from None
    figures = spice.parse_log("\n".join(line for line in text.splitlines() if not line.startswith("una: ")))
    if "una: error" in text:
        raise UnaError(f"{log}: the model bench failed there, so it gave no parameters")
    values = figures.require([f"param_{name.lower()}" for name in PARAM_NAMES])
    print(" ".join(f"{name}={values[f'param_{name.lower()}']:.6g}" for name in PARAM_NAMES))
    return 0


COMMANDS = {"model": (cmd_model, "the model bench: model against transistors, read access"),
            "model-params": (cmd_model_params, "the model's parameters from a model bench run, for make model-march")}

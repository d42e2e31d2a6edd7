"""python3 -m una sigma-check: the project's own statistic, mean - k sigma of a sampled row per
point from signoff's spec/values.csv (signoff's statistics stop at 3 sigma)."""

from __future__ import annotations

import os
import re
from pathlib import Path
from typing import Dict, List, Sequence

from . import bench_common as common
from .errors import UnaError


def cmd_sigma_check(argv: Sequence[str]) -> int:
    """mean - k sigma of a sampled row, per point, from signoff's spec/values.csv (doc/design_review.rst,
    case 2 asks mean - 4 sigma of write_margin, beyond signoff's statistics). A point below zero fails
    unless signoff/pending lists the key KEY (then it is printed as a listed miss)."""
    import argparse
    import csv
    import statistics

    parser = argparse.ArgumentParser(prog="python3 -m una sigma-check")
    parser.add_argument("--values", default="build/signoff/una_sram/spec/values.csv")
    parser.add_argument("--row", default="write_margin")
    parser.add_argument("--k", type=float, default=4.0)
    parser.add_argument("--key", default="write_margin_4sigma")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    groups: Dict[str, List[float]] = {}
    try:
        with open(args.values, newline="") as stream:
            for entry in csv.DictReader(line for line in stream if not line.startswith("#")):
                if entry["row"] == args.row:
                    where = re.sub(r"\s+sample \d+$", "", entry["where"])
                    groups.setdefault(where, []).append(float(entry["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise UnaError(f"cannot read the samples of {args.row} from {args.values}: {error}") from None
    listed = os.path.isfile(args.pending) and any(
        line.split()[:1] == [args.key] for line in Path(args.pending).read_text().splitlines())
    if not groups:
        # signoff writes no value of a row that some run left unmeasured: this check cannot run.
        if not listed:
            raise UnaError(f"{args.values} holds no sample of the row {args.row}, and {args.key} is not in {args.pending}")
        common.line(f"# {args.row}: no sample in {args.values} (the row is not measured at some point): "
                    f"mean - {args.k:g} sigma not computed, a listed miss ({args.key} in {args.pending})")
        return common.flush()
    low = []
    for where, values in sorted(groups.items()):
        if len(values) < 2:
            raise UnaError(f"{args.row} at {where}: {len(values)} sample, a sigma needs two or more")
        bands = re.search(r",\s*(\d+(?:\.\d+)?)sigma of (\d+) samples$", where)
        if bands and len(values) == 2:
            # signoff writes a sampled row as its two bounds, mean - k0 sigma and mean + k0 sigma
            k0, n = float(bands.group(1)), int(bands.group(2))
            mean, sigma = (values[0] + values[1]) / 2, abs(values[1] - values[0]) / (2 * k0)
        else:
            mean, sigma, n = statistics.fmean(values), statistics.stdev(values), len(values)
        bound = mean - args.k * sigma
        common.line(f"# {args.row} at {where}: {n} samples, mean {mean:.4g}, sigma {sigma:.3g}, "
                    f"mean - {args.k:g} sigma = {bound:.4g}" + ("  BELOW ZERO" if bound < 0 else ""))
        if bound < 0:
            low.append(where)
    if low and not listed:
        common.flush()
        raise UnaError(f"{args.row}: mean - {args.k:g} sigma below zero at {len(low)} points and {args.key} is not in {args.pending}")
    common.line(f"# {args.row}: mean - {args.k:g} sigma " + (f"below zero at {len(low)} of {len(groups)} points: a listed miss ({args.key} in {args.pending})" if low else f"above zero at all {len(groups)} points"))
    return common.flush()


COMMANDS = {
    "sigma-check": (cmd_sigma_check, "mean - k sigma of a sampled row from signoff's values.csv"),
}

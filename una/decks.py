"""python3 -m una decks [FOLDER]: write every generated bench file again (`make decks`).

The whole-macro benches (pattern, march, access, trim, assist) are hand-written decks that include
generated stimulus, start-state and measure files (NAME_stim.inc, NAME_ic.inc, NAME_meas.inc, and
the shared macro_start_meas.inc and macro_save.inc); the column and standby benches are generated
whole (column.sp, standby.sp). Every generated file says so in its first line. Levels are {vdd}
expressions, so one file serves every point.
"""

from __future__ import annotations

from pathlib import Path
from typing import Sequence

from . import bench_access, bench_assist, bench_column, bench_common, bench_march, bench_pattern
from . import bench_standby, bench_trim

WRITERS = (bench_common.write_macro_includes, bench_pattern.write_decks, bench_march.write_decks,
           bench_access.write_decks, bench_trim.write_decks, bench_assist.write_decks,
           bench_standby.write_decks, bench_column.write_decks)


def write_all(folder: Path):
    """Every generated file into FOLDER; the paths written."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return [path for write in WRITERS for path in write(Path(folder))]


def cmd_decks(argv: Sequence[str]) -> int:
    """Write the generated bench files into the folder given (default benches/)."""
    folder = Path(argv[0]) if argv else bench_common.BENCHES
    for path in write_all(folder):
        print(f"wrote {path}")
    return 0


COMMANDS = {
    "decks": (cmd_decks, "write the generated bench files (stimulus, start state, measures; column, standby)"),
}

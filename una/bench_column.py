"""The column bench: the column's own function, as a generated plain deck (benches/column.sp, which
signoff runs as it is; written whole by write_column_deck, `make decks`).

The whole macro (so that every column, the drawn one where it is extracted, sees its real word
lines, phases and assist rails from una_predec and una_hdbias) runs four cycles from a stated start:

  even columns store 0 in every word, odd columns store 1 in every word;
  cycle 0  idle (clock stopped low, the generator off: the write finds it cold);
  cycle 1  write word 5 with 0x5555: each even column writes a 1 against 15 stored zeros, each
           odd column writes a 0 against 15 stored ones;
  cycle 2  read word 5: a 1 against 15 zeros (even bits), a 0 against 15 ones (odd bits).

bit_errors counts every wrong read bit, every cell whose state at the end of cycle 2 is not the
one the write leaves (the 15 unselected cells of each column among them), and every cell that did
not start in its stated state (|Q - QB| >= 0.9 vdd, [R8]): a start that did not take is never a
pass. (A fourth cycle that read word 4 as well was dropped for run time: the end states hold every
unselected cell to its value, and cycle 2 already reads both cases.) The trim pins hold code 4 (the untrimmed
level): a plain deck cannot know the code that the trim search picks for the point.
"""

from __future__ import annotations

from pathlib import Path
from typing import List

from . import pattern
from .bench_common import generated_line

MODULE = "una/bench_column.py"

WRITE_WORD = 5
DATA = 0x5555  # even bits 1
OPS = [("I",), ("W", WRITE_WORD, DATA), ("R", WRITE_WORD, DATA)]
LAST = len(OPS) - 1


def start_state() -> List[List[int]]:
    """state[word][bit]: even columns all 0, odd columns all 1."""
    return [[b % 2 for b in range(pattern.BITS)] for _ in range(pattern.WORDS)]


def final_state() -> List[List[int]]:
    state = start_state()
    state[WRITE_WORD] = [(DATA >> b) & 1 for b in range(pattern.BITS)]
    return state


def _stored(node_q: str, node_qb: str, bit: int, margin: str) -> str:
    """A numparam expression: 1 when the cell does NOT hold BIT with |Q - QB| >= margin."""
    return f"({node_q} - {node_qb} < {margin})" if bit else f"({node_qb} - {node_q} < {margin})"


def deck_text() -> str:
    probe = pattern.default_probe
    start, final = start_state(), final_state()
    t_start = f"{pattern.START_SAMPLE:.9g}"
    t_end = f"{pattern.clock_fall(LAST) - pattern.SAMPLE_BEFORE_FALL:.9g}"
    lines = [
        generated_line(MODULE),
        "* una-sram column bench: each column writes a 1 against 15 stored zeros (even columns) or a 0",
        "* against 15 stored ones (odd columns), then reads it back; bit_errors",
        "* counts wrong reads, unselected or written cells left in the wrong state, and cells that did not",
        "* start in their state. The whole macro runs, so the column (the drawn one where it is extracted)",
        "* sees una_predec's word lines (boosted in the write) and una_hdbias's assist level; its inputs",
        "* come through 100 kohm with 50 ns edges. Trim code 4 (untrimmed): a plain deck cannot know the",
        "* code that the trim search picks. See una/bench_column.py for the cycles.",
        ".param trim_code=4",
        ".include ../spice/una_sram.spice",
        ".include macro.inc",
        pattern.stimulus(OPS).rstrip("\n"),
        "* start state: even columns store 0, odd columns store 1, held in the operating point only",
    ]
    lines.append(pattern.HOLD_OPTION)
    for w in range(pattern.WORDS):
        for b in range(pattern.BITS):
            q, qb = probe(w, b)
            lines.append(pattern.hold_line(f"w{w}_b{b}_q", q, "{vdd}" if start[w][b] else "0"))
            lines.append(pattern.hold_line(f"w{w}_b{b}_qb", qb, "0" if start[w][b] else "{vdd}"))
    lines.append(f"* start (10 ns) and end-of-test (100 ns before clk falls in cycle {LAST}) states of every cell")
    for w in range(pattern.WORDS):
        for b in range(pattern.BITS):
            q, qb = probe(w, b)
            for tag, at in (("s", t_start), ("e", t_end)):
                lines.append(f".meas tran {tag}q_w{w}_b{b} find v({q}) at={at}")
                lines.append(f".meas tran {tag}qb_w{w}_b{b} find v({qb}) at={at}")
    lines.append("* reads: dout 100 ns before clk falls")
    reads = [k for k, op in enumerate(OPS) if op[0] == "R"]
    for k in reads:
        at = f"{pattern.clock_fall(k) - pattern.SAMPLE_BEFORE_FALL:.9g}"
        for b in range(pattern.BITS):
            lines.append(f".meas tran d_c{k}_b{b} find v(dout{b}) at={at}")
    lines.append("* errors of each column: reads, end states, start states")
    for b in range(pattern.BITS):
        terms = []
        for k in reads:
            want = (OPS[k][2] >> b) & 1
            terms.append(f"(d_c{k}_b{b} {'<' if want else '>'} vdd/2)")
        terms += [_stored(f"eq_w{w}_b{b}", f"eqb_w{w}_b{b}", final[w][b], "0") for w in range(pattern.WORDS)]
        terms += [_stored(f"sq_w{w}_b{b}", f"sqb_w{w}_b{b}", start[w][b], "0.9*vdd") for w in range(pattern.WORDS)]
        n = len(reads)
        lines.append(f".meas tran err_b{b} param='" + " + ".join(terms[:n]) + "'")
        lines.append(f".meas tran lost_b{b} param='" + " + ".join(terms[n:n + pattern.WORDS]) + "'")
        lines.append(f".meas tran start_b{b} param='" + " + ".join(terms[n + pattern.WORDS:]) + "'")
    cols = range(pattern.BITS)
    lines.append(".meas tran read_errors param='" + " + ".join(f"err_b{b}" for b in cols) + "'")
    lines.append(".meas tran lost_cells param='" + " + ".join(f"lost_b{b}" for b in cols) + "'")
    lines.append(".meas tran start_errors param='" + " + ".join(f"start_b{b}" for b in cols) + "'")
    lines.append(".meas tran bit_errors param='read_errors + lost_cells + start_errors'")
    saves = ["v(clk)"] + [f"v(dout{b})" for b in cols] + [f"v({n})" for w in range(pattern.WORDS) for b in cols for n in probe(w, b)]
    lines += [".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    lines.append(f".tran 10n {pattern.stop_time(OPS):.9g} 0 {pattern.MAX_STEP}")
    return "\n".join(lines) + "\n"


def write_column_deck(path: Path) -> Path:
    Path(path).write_text(deck_text())
    return Path(path)


def write_decks(folder: Path) -> List[Path]:
    return [write_column_deck(Path(folder) / "column.sp")]


COMMANDS: dict = {}  # the column bench is a plain deck: signoff runs it, una/ only writes it

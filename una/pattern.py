"""The cycles of the whole-macro benches: their stimulus, start state and measures as deck text
(for the includes that `make decks` writes, see una/bench_common.py) and the checker that judges
a run from its measured values.

It knows the macro only by its pin names (clk, wr_en, a0..a3, din0..din15,
dout0..dout15), the supply source (vvdd by default) and a probe(word, bit) that
names a cell's storage nodes (Q, QB); the stored bit is Q, and dout = Q.

Timing (times in seconds). Clock period T = 5 us (200 kHz), 50% duty. Cycle k spans
t0 + k*T .. t0 + (k+1)*T: clk low in its first half (precharge) and high in its
second half (access). Inputs of cycle k change at t0 + k*T + 1.25 us (mid
precharge); cycle 0's values hold from t = 0. Every edge is a 50 ns linear ramp
centred on its nominal time; every pin P is driven as ``vP P_src 0 PWL(...)`` and
``rP P_src P 100k``. Levels are written as expressions of the deck's supply
parameter: 0 and ``{vdd}``, thresholds ``{0.5*vdd}``, so that one generated file
serves every point (the decks are plain ngspice decks; `make decks` writes their
generated includes). Times do not depend on the supply and are numbers.

Operations: ("W", word, data16) writes, ("R", word, expected16) reads, ("I",) is
an idle cycle: the clock stays low, wr_en is 0, address and data hold. In read and
idle cycles din keeps its last value; wr_en is 1 exactly in write cycles.

Measures (all ``.meas tran``; names say what they are):
  q0_wW_bB, qb0_wW_bB   v(Q), v(QB) of word W bit B at 10 ns (start check, R8)
  d_cK_bB               v(doutB) 100 ns before clk falls in read cycle K
  ta_cK_bB              read of 0 in cycle K: clk rise through {0.5*vdd} -> doutB fall
                        through {0.5*vdd}
  tclk_cK               write cycle K: time of the clk rise through {0.5*vdd}
  tflip_cK_bB           write cycle K flipping bit B: time when Q crosses QB (in the
                        direction of the write); the write time is tflip - tclk,
                        taken in check() (ngspice's param measures do not survive
                        a failed operand, and .meas does not take v(a,b))
  ivdd_avg              average i(vvdd) over the pattern (t0 .. t0 + n*T)
Trigger and target searches start 0.5 us before the cycle's clock rise (td=), so
they belong to that cycle; an early event shows as a negative time, which check()
counts as an error.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Dict, List, Mapping, Optional, Sequence, Tuple

from .errors import UnaError

WORDS = 16
BITS = 16
ADDR_BITS = 4
PERIOD = 5e-6
INPUT_DELAY = 1.25e-6  # inputs change this long after clk falls
EDGE = 50e-9  # every edge: a linear ramp this long, centred on the nominal time
SAMPLE_BEFORE_FALL = 100e-9  # dout sampled this long before clk falls
SEARCH_LEAD = 0.5e-6  # measure searches start this long before the clock rise
START_SAMPLE = 10e-9  # start-state check time
SOURCE_R = "100k"
START_MARGIN = 0.9  # |Q - QB| >= 0.9 vdd at the start [R8]
MAX_STEP = "100n"  # R9: explicit maximum step of every whole-macro transient, chosen by doc/numerics.md, study 2

Op = Tuple
Probe = Callable[[int, int], Tuple[str, str]]


# ---------------------------------------------------------------- the pattern

def checkerboard(word: int) -> int:
    """Checkerboard data of WORD: bit b = (word + b) % 2."""
    return sum(((word + b) % 2) << b for b in range(BITS))


def inverse(data: int) -> int:
    return (~data) & ((1 << BITS) - 1)


def initial_state() -> List[List[int]]:
    """The start state: the inverse checkerboard, state[word][bit] in 0/1."""
    return [[(w + b + 1) % 2 for b in range(BITS)] for w in range(WORDS)]


def checkerboard_ops() -> List[Op]:
    """The specification's 80 cycles from the inverse checkerboard: write the
    checkerboard to words 0..15, read them, write the inverse, read twice (a
    destructive read shows in the second pass)."""
    ops: List[Op] = [("W", w, checkerboard(w)) for w in range(WORDS)]
    ops += [("R", w, checkerboard(w)) for w in range(WORDS)]
    ops += [("W", w, inverse(checkerboard(w))) for w in range(WORDS)]
    ops += [("R", w, inverse(checkerboard(w))) for w in range(WORDS)]
    ops += [("R", w, inverse(checkerboard(w))) for w in range(WORDS)]
    return ops


def _bits(data: int) -> List[int]:
    return [(data >> b) & 1 for b in range(BITS)]


def _check_state(state) -> List[List[int]]:
    try:
        rows = [list(r) for r in state]
    except TypeError:
        raise UnaError("state is not a 16 x 16 table") from None
    if len(rows) != WORDS or any(len(r) != BITS for r in rows):
        raise UnaError("state is not a 16 x 16 table")
    if any(v not in (0, 1) for r in rows for v in r):
        raise UnaError("state holds a value other than 0 and 1")
    return [[int(v) for v in r] for r in rows]


def _check_ops(ops: Sequence[Op]) -> List[Op]:
    ops = list(ops)
    if not ops:
        raise UnaError("empty operation list")
    for k, op in enumerate(ops):
        if not isinstance(op, tuple) or not op:
            raise UnaError(f"cycle {k}: {op!r} is not an operation")
        kind = op[0]
        if kind == "I":
            if len(op) != 1:
                raise UnaError(f"cycle {k}: idle takes no arguments: {op!r}")
            continue
        if kind not in ("W", "R") or len(op) != 3:
            raise UnaError(f"cycle {k}: {op!r} is not (W|R, word, data16) or (I,)")
        word, data = op[1], op[2]
        if not (isinstance(word, int) and 0 <= word < WORDS):
            raise UnaError(f"cycle {k}: word {word!r} out of 0..{WORDS - 1}")
        if not (isinstance(data, int) and 0 <= data < (1 << BITS)):
            raise UnaError(f"cycle {k}: data {data!r} is not a 16-bit word")
    return ops


def expected_reads(ops: Sequence[Op], state) -> List[Optional[List[int]]]:
    """Per cycle: the bits a read must return (the memory model: state updated by
    each write), None for writes and idles. UnaError when a read's expected16
    disagrees with the model (the operation list is inconsistent)."""
    ops = _check_ops(ops)
    mem = _check_state(state)
    out: List[Optional[List[int]]] = []
    for k, op in enumerate(ops):
        if op[0] == "W":
            mem[op[1]] = _bits(op[2])
            out.append(None)
        elif op[0] == "R":
            if _bits(op[2]) != mem[op[1]]:
                raise UnaError(
                    f"cycle {k}: read of word {op[1]} expects {op[2]:#06x} but the "
                    f"writes leave {sum(v << b for b, v in enumerate(mem[op[1]])):#06x}"
                )
            out.append(list(mem[op[1]]))
        else:
            out.append(None)
    return out


def flips(ops: Sequence[Op], state) -> List[List[int]]:
    """Per cycle: the bits that a write changes (empty for reads, idles and writes of
    the same data)."""
    ops = _check_ops(ops)
    mem = _check_state(state)
    out: List[List[int]] = []
    for op in ops:
        if op[0] == "W":
            new = _bits(op[2])
            out.append([b for b in range(BITS) if new[b] != mem[op[1]][b]])
            mem[op[1]] = new
        else:
            out.append([])
    return out


# ---------------------------------------------------------------- timing

def cycle_start(k: int, t0: float = 0.0) -> float:
    return t0 + k * PERIOD


def clock_rise(k: int, t0: float = 0.0) -> float:
    return t0 + k * PERIOD + PERIOD / 2


def clock_fall(k: int, t0: float = 0.0) -> float:
    return t0 + (k + 1) * PERIOD


def pattern_end(ops: Sequence[Op], t0: float = 0.0) -> float:
    """End of the last cycle (its closing clock edge is centred here)."""
    return t0 + len(ops) * PERIOD


def stop_time(ops: Sequence[Op], t0: float = 0.0) -> float:
    """A .tran stop time that holds the whole last edge and the average window.

    The deck must run at least this long: ngspice clips an ``avg`` window that ends
    after the run without a word and reports the shorter window's average."""
    return pattern_end(ops, t0) + 0.2e-6


def _t(x: float) -> str:
    return f"{x:.9g}"


def _check_vdd(vdd: float) -> float:
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise UnaError(f"vdd={vdd!r} is not a positive number")
    return float(vdd)


def _check_t0(t0: float) -> float:
    if not (isinstance(t0, (int, float)) and math.isfinite(t0) and t0 >= 0):
        raise UnaError(f"t0={t0!r} is not a non-negative time")
    return float(t0)


# ---------------------------------------------------------------- stimulus

def input_levels(ops: Sequence[Op]) -> Dict[str, List[int]]:
    """Per input pin, its 0/1 value in each cycle (clk excluded)."""
    ops = _check_ops(ops)
    pins = ["wr_en"] + [f"a{i}" for i in range(ADDR_BITS)] + [f"din{b}" for b in range(BITS)]
    levels: Dict[str, List[int]] = {p: [] for p in pins}
    word, data = 0, 0
    first = next((op for op in ops if op[0] != "I"), None)
    if first is not None:
        word = first[1]
        data = first[2] if first[0] == "W" else 0
    for op in ops:
        if op[0] in ("W", "R"):
            word = op[1]
        if op[0] == "W":
            data = op[2]
        levels["wr_en"].append(1 if op[0] == "W" else 0)
        for i in range(ADDR_BITS):
            levels[f"a{i}"].append((word >> i) & 1)
        for b in range(BITS):
            levels[f"din{b}"].append((data >> b) & 1)
    return levels


VDD = "{vdd}"  # a logic 1 in a deck: the supply parameter that signoff's header sets
HALF_VDD = "{0.5*vdd}"  # the threshold of every time measure: half the supply


def _level(v: int) -> str:
    """A logic level in a deck: 0 stays 0, 1 is the supply parameter {vdd}."""
    if v not in (0, 1):
        raise UnaError(f"logic level {v!r} is neither 0 nor 1")
    return VDD if v else "0"


def _pwl(points: List[Tuple[float, int]]) -> str:
    """PWL text of (time, logic level) points, four to a line."""
    body = []
    for i in range(0, len(points), 4):
        body.append(" ".join(f"{_t(t)} {_level(v)}" for t, v in points[i:i + 4]))
    return "PWL(" + "\n+ ".join(body) + ")"


def _source(pin: str, points: List[Tuple[float, int]]) -> str:
    return f"v{pin} {pin}_src 0 {_pwl(points)}\nr{pin} {pin}_src {pin} {SOURCE_R}"


def _edges(start_level: int, changes: List[Tuple[float, int]]) -> List[Tuple[float, int]]:
    """PWL points from a start level and (nominal time, new level) changes."""
    pts = [(0.0, start_level)]
    level = start_level
    for t, new in changes:
        if new == level:
            continue
        a, b = t - EDGE / 2, t + EDGE / 2
        if a <= pts[-1][0]:
            raise UnaError(f"edges at {_t(pts[-1][0])} s and {_t(t)} s overlap")
        pts += [(a, level), (b, new)]
        level = new
    return pts


def stimulus(ops: Sequence[Op], t0: float = 0.0) -> str:
    """SPICE text of the input sources: per pin P, ``vP P_src 0 PWL(...)`` and
    ``rP P_src P 100k``, levels 0 and {vdd}."""
    ops = _check_ops(ops)
    t0 = _check_t0(t0)
    lines = [f"* una pattern stimulus: {len(ops)} cycles of {_t(PERIOD)} s from t0 = {_t(t0)} s,",
             f"* {_t(EDGE)} s edges, inputs change {_t(INPUT_DELAY)} s after clk falls, "
             f"levels 0 and {VDD}"]
    clk: List[Tuple[float, int]] = []
    for k, op in enumerate(ops):
        if op[0] != "I":
            clk += [(clock_rise(k, t0), 1), (clock_fall(k, t0), 0)]
    lines.append(_source("clk", _edges(0, clk)))
    for pin, vals in input_levels(ops).items():
        changes = [(cycle_start(k, t0) + INPUT_DELAY, vals[k]) for k in range(1, len(vals))]
        lines.append(_source(pin, _edges(vals[0], changes)))
    return "\n".join(lines) + "\n"


HOLD_G = 1.0  # S: the start-state hold's conductance (doc/numerics.md, study 3)
HOLD_OPTION = ".option noopiter"


def _plain_name(name: str) -> bool:
    return bool(name) and all(c.isalnum() or c == "_" for c in name)


def hold_line(name: str, node: str, level: str) -> str:
    """A start-state hold in place of ``.ic v(NODE)=LEVEL``: a B-source that ties NODE to LEVEL
    through HOLD_G in the operating point (ngspice evaluates it there at time = 0) and carries no
    current, with no derivative, in the transient (time > 0). LEVEL is a parameter text such as
    "{vdd}" or "0". ngspice forces an .ic node by clearing its matrix row on every load of the
    operating point, a search over all nodes of the circuit for each held node; with the 512 held
    nodes of the macro that cost 57..86 s a deck (doc/runtimes.md, fourth round). Through 1 S the
    leakage that a held node holds against moves it by a few nV (doc/numerics.md, study 3).
    A hold on a node that does not exist makes that node rather than failing as .ic's warning did:
    tests/test_pattern.py checks the probe names against the column's ports."""
    if not _plain_name(name):
        raise UnaError(f"hold name {name!r} is not a plain element name")
    return f"bhold_{name} {node} 0 i = time > 0 ? 0 : {HOLD_G:g}*(v({node}) - {level})"


def ic_lines(state, probe: Probe) -> str:
    """The start state: every cell's Q (= the stored bit) and QB (its inverse), levels 0 and {vdd},
    held in the operating point by hold_line(), and ngspice's direct operating-point iteration
    skipped (HOLD_OPTION: with the held cells it fails after its 100 iterations and gmin stepping
    finds the point anyway)."""
    mem = _check_state(state)
    lines = ["* una start state: Q = stored bit, QB = its inverse, held in the operating point only",
             HOLD_OPTION]
    for w in range(WORDS):
        for b in range(BITS):
            qn, qbn = probe(w, b)
            lines.append(hold_line(f"w{w}_b{b}_q", qn, _level(mem[w][b])))
            lines.append(hold_line(f"w{w}_b{b}_qb", qbn, _level(1 - mem[w][b])))
    return "\n".join(lines) + "\n"


def start_lines(probe: Probe) -> str:
    """The start-check measures: v(Q) and v(QB) of every cell at 10 ns (q0_wW_bB, qb0_wW_bB)."""
    out = ["* una pattern measures: start state at 10 ns"]
    for w in range(WORDS):
        for b in range(BITS):
            qn, qbn = probe(w, b)
            out.append(f".meas tran q0_w{w}_b{b} find v({qn}) at={_t(START_SAMPLE)}")
            out.append(f".meas tran qb0_w{w}_b{b} find v({qbn}) at={_t(START_SAMPLE)}")
    return "\n".join(out) + "\n"


def average_line(ops: Sequence[Op], t0: float = 0.0, supply: str = "vvdd") -> str:
    """The measure of the average supply current over the pattern (ivdd_avg)."""
    ops = _check_ops(ops)
    t0 = _check_t0(t0)
    return f".meas tran ivdd_avg avg i({supply}) from={_t(t0)} to={_t(pattern_end(ops, t0))}\n"


def cycle_lines(ops: Sequence[Op], probe: Probe, t0: float = 0.0, state=None) -> str:
    """The per-cycle ``.meas tran`` lines of the pattern: d_cK_bB and ta_cK_bB of every read,
    tclk_cK and tflip_cK_bB of every write that flips a bit (see the module's docstring).

    state is the start state that the writes are judged against (default: initial_state());
    it decides which reads are of 0 and which write bits flip.
    """
    ops = _check_ops(ops)
    t0 = _check_t0(t0)
    state = initial_state() if state is None else state
    reads = expected_reads(ops, state)
    flipping = flips(ops, state)
    out = []
    for k, op in enumerate(ops):
        td = _t(clock_rise(k, t0) - SEARCH_LEAD)
        if op[0] == "R":
            out.append(f"* cycle {k}: read word {op[1]}")
            at = _t(clock_fall(k, t0) - SAMPLE_BEFORE_FALL)
            for b in range(BITS):
                out.append(f".meas tran d_c{k}_b{b} find v(dout{b}) at={at}")
            for b in range(BITS):
                if reads[k][b] == 0:
                    out.append(f".meas tran ta_c{k}_b{b} trig v(clk) val={HALF_VDD} rise=1 td={td}"
                               f" targ v(dout{b}) val={HALF_VDD} fall=1 td={td}")
        elif op[0] == "W" and flipping[k]:
            out.append(f"* cycle {k}: write word {op[1]}")
            out.append(f".meas tran tclk_c{k} when v(clk)={HALF_VDD} rise=1 td={td}")
            new = _bits(op[2])
            for b in flipping[k]:
                qn, qbn = probe(op[1], b)
                edge = "rise" if new[b] else "fall"
                out.append(f".meas tran tflip_c{k}_b{b} when v({qn})=v({qbn}) {edge}=1 td={td}")
    return "\n".join(out) + "\n"


def measure_lines(ops: Sequence[Op], probe: Probe, t0: float = 0.0, state=None,
                  supply: str = "vvdd") -> str:
    """Every ``.meas tran`` line of the pattern: the start check, the per-cycle measures and the
    average supply current (see the module's docstring)."""
    return start_lines(probe) + cycle_lines(ops, probe, t0, state) + average_line(ops, t0, supply)


# ---------------------------------------------------------------- checker

@dataclass
class BitError:
    cycle: int
    word: int
    bit: int
    kind: str  # "data", "no sample", "no access", "early access", "late access", "write", "late write"
    detail: str = ""

    def __str__(self) -> str:
        return f"cycle {self.cycle} word {self.word} bit {self.bit}: {self.kind} {self.detail}".rstrip()


@dataclass
class Report:
    """What a pattern run did. Times in us, power in uW.

    bit_errors counts (read cycle, bit) pairs with a wrong or missing sample or a read
    of 0 whose access found nothing or came before the clock. read_access_us is the
    largest access over reads of 0; a read of 0 that found no access counts as the
    whole window (T/2 - 100 ns, a lower bound). write_time_us is the largest write
    time over flipping bits; a write that found no crossing, or crossed after clk
    fell, counts as the whole access phase (T/2) and as a write failure. None where
    the pattern has no such cycle.
    """

    bit_errors: int
    errors: List[BitError]
    read_access_us: Optional[float]
    write_time_us: Optional[float]
    write_failures: int
    write_errors: List[BitError]
    start_ok: bool
    avg_power_uw: float
    access_failures: int = 0  # reads of 0 whose access was not found in their own cycle

    def figures(self) -> Dict[str, float]:
        """The bench's figures, name -> number, for ``name = number`` lines."""
        figs: Dict[str, float] = {"bit_errors": float(self.bit_errors)}
        if self.read_access_us is not None:
            figs["read_access_us"] = self.read_access_us
        if self.write_time_us is not None:
            figs["write_time_us"] = self.write_time_us
        figs["write_failures"] = float(self.write_failures)
        figs["avg_power_uw"] = self.avg_power_uw
        return figs


def _need(values: Mapping[str, float], name: str) -> float:
    if name not in values:
        raise UnaError(f"measure {name} found nothing")
    v = float(values[name])
    if not math.isfinite(v):
        raise UnaError(f"measure {name} is not finite")
    return v


def _maybe(values: Mapping[str, float], name: str) -> Optional[float]:
    if name not in values:
        return None
    v = float(values[name])
    return v if math.isfinite(v) else None


def check_start(state, values: Mapping[str, float], vdd: float) -> None:
    """UnaError unless every cell starts with |Q - QB| >= 0.9 vdd in its stated
    polarity (R8): a start that did not take makes every later figure void."""
    mem = _check_state(state)
    bad = []
    for w in range(WORDS):
        for b in range(BITS):
            q = _need(values, f"q0_w{w}_b{b}")
            qb = _need(values, f"qb0_w{w}_b{b}")
            diff = q - qb if mem[w][b] else qb - q
            if diff < START_MARGIN * vdd:
                bad.append(f"w{w} b{b} (Q {q:.3g} V, QB {qb:.3g} V)")
    if bad:
        raise UnaError(f"start state not held in {len(bad)} cells, first {', '.join(bad[:4])}")


def check(ops: Sequence[Op], state, values: Mapping[str, float], vdd: float) -> Report:
    """Judge a pattern run from its figures (names lower case, as spice.Result.values).

    state is the start state (the one given to ic_lines). Per-cycle measures that are
    absent count as errors; the start-state measures, the clock rise of each
    write that flips a bit (tclk_cK) and ivdd_avg are required
    (UnaError when absent), and a bad start is an UnaError [R8].
    """
    ops = _check_ops(ops)
    vdd = _check_vdd(vdd)
    values = {k.lower(): v for k, v in values.items()}
    reads = expected_reads(ops, state)
    flipping = flips(ops, state)
    check_start(state, values, vdd)
    iavg = _need(values, "ivdd_avg")

    errors: List[BitError] = []
    write_errors: List[BitError] = []
    access: List[float] = []
    access_failures = 0
    writes: List[float] = []
    window = PERIOD / 2 - SAMPLE_BEFORE_FALL
    for k, op in enumerate(ops):
        if op[0] == "R":
            for b in range(BITS):
                want = reads[k][b]
                got = _maybe(values, f"d_c{k}_b{b}")
                bad = None
                if got is None:
                    bad = BitError(k, op[1], b, "no sample", "(measure found nothing)")
                elif (got > vdd / 2) != bool(want):
                    bad = BitError(k, op[1], b, "data", f"read {got:.3g} V, expected {want}")
                if want == 0:
                    ta = _maybe(values, f"ta_c{k}_b{b}")
                    if ta is None:
                        access.append(window)
                        access_failures += 1
                        bad = bad or BitError(k, op[1], b, "no access", "(dout never fell)")
                    elif ta < 0:
                        access.append(window)
                        access_failures += 1
                        bad = bad or BitError(k, op[1], b, "early access",
                                              f"(dout fell {-ta * 1e6:.3g} us before clk)")
                    elif ta > window:
                        # the target search ran past this cycle: dout fell in a later one
                        access.append(window)
                        access_failures += 1
                        bad = bad or BitError(k, op[1], b, "late access",
                                              f"(dout fell {ta * 1e6:.3g} us after clk, past the sample)")
                    else:
                        access.append(ta)
                if bad:
                    errors.append(bad)
        elif op[0] == "W":
            tclk = _need(values, f"tclk_c{k}") if flipping[k] else None
            for b in flipping[k]:
                tflip = _maybe(values, f"tflip_c{k}_b{b}")
                tw = None if tflip is None else tflip - tclk
                if tw is None:
                    writes.append(PERIOD / 2)
                    write_errors.append(BitError(k, op[1], b, "write", "(cell did not flip)"))
                elif tw < 0 or tw > PERIOD / 2:
                    writes.append(PERIOD / 2)
                    write_errors.append(BitError(k, op[1], b, "late write" if tw > 0 else "write",
                                                 f"(crossed at {tw * 1e6:.3g} us)"))
                else:
                    writes.append(tw)
    return Report(
        bit_errors=len(errors),
        errors=errors,
        read_access_us=max(access) * 1e6 if access else None,
        write_time_us=max(writes) * 1e6 if writes else None,
        write_failures=len(write_errors),
        write_errors=write_errors,
        start_ok=True,
        access_failures=access_failures,
        avg_power_uw=vdd * abs(iavg) * 1e6,
    )


DEFAULT_TEMPLATE = "xdut.xcol{bit}.{node}{word}"


def default_probe(word: int, bit: int) -> Tuple[str, str]:
    """The storage nodes (Q, QB) of a cell in the macro as the pattern bench instantiates it
    (xdut): column = bit, and the column's nets q<word> and qb<word> (named alike in the
    schematic and in the extracted layout). A bench with other instance names passes its own."""
    return probe_from_template(DEFAULT_TEMPLATE)(word, bit)


def probe_from_template(template: str) -> Probe:
    """A probe from a template with {word}, {bit} and {node} (q or qb), e.g.
    'xdut.xcol{bit}.{node}{word}'; the probe returns the (Q, QB) node names."""
    if any(key not in template for key in ("{word}", "{bit}", "{node}")):
        raise UnaError(f"probe template {template!r} needs {{word}}, {{bit}} and {{node}}")
    try:
        template.format(word=0, bit=0, node="q")
    except (KeyError, IndexError, ValueError):
        raise UnaError(f"probe template {template!r} is not a plain template") from None
    return lambda word, bit: (template.format(word=word, bit=bit, node="q"),
                              template.format(word=word, bit=bit, node="qb"))

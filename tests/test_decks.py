"""The whole-macro bench decks (benches/NAME.sp and their generated includes) against the decks that
una/ wrote for each point before the benches became plain decks.

OLD_* below is a copy of that per-point writer (numbers for one supply: levels, thresholds and .ic
values written as vdd's number), kept here only as the reference. For each bench and supply the new
deck (bench_common.bench_body, its includes inlined) and the old one are flattened: continuation lines
joined, comments dropped, every {expression} evaluated with the point's vdd and trim_code, numbers
read with SPICE's scale suffixes. Then the circuit lines (sources with their PWL breakpoints and
levels, devices) must agree in order, and the .ic values, the .meas definitions, the .save lists and
the .tran line must agree as sets, numbers to 1e-12.
"""

import math
import re
from pathlib import Path

import pytest

from una import bench_access, bench_common, bench_march, bench_trim, decks, pattern
from una.errors import UnaError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDDS = (0.45, 0.5, 0.55)
CODE = 3


# ---------------------------------------------------------------- the old per-point writer (reference)

def _t(x):
    return f"{x:.9g}"


def _v(x):
    return f"{x:.6g}"


def old_stimulus(ops, vdd):
    def pwl(points):
        body = [" ".join(f"{_t(t)} {_v(v)}" for t, v in points[i:i + 4]) for i in range(0, len(points), 4)]
        return "PWL(" + "\n+ ".join(body) + ")"

    def source(pin, points):
        return f"v{pin} {pin}_src 0 {pwl(points)}\nr{pin} {pin}_src {pin} 100k"

    def edges(start, changes):
        pts, level = [(0.0, start)], start
        for t, new in changes:
            if new == level:
                continue
            pts += [(t - pattern.EDGE / 2, level), (t + pattern.EDGE / 2, new)]
            level = new
        return pts

    lines = []
    clk = []
    for k, op in enumerate(ops):
        if op[0] != "I":
            clk += [(pattern.clock_rise(k), vdd), (pattern.clock_fall(k), 0.0)]
    lines.append(source("clk", edges(0.0, clk)))
    for pin, vals in pattern.input_levels(ops).items():
        changes = [(pattern.cycle_start(k) + pattern.INPUT_DELAY, vals[k] * vdd) for k in range(1, len(vals))]
        lines.append(source(pin, edges(vals[0] * vdd, changes)))
    return "\n".join(lines) + "\n"


def old_ic_lines(state, vdd, probe):
    lines = []
    for w in range(16):
        for b in range(16):
            qn, qbn = probe(w, b)
            q = vdd if state[w][b] else 0.0
            lines.append(f".ic v({qn})={_v(q)} v({qbn})={_v(vdd - q)}")
    return "\n".join(lines) + "\n"


def old_measure_lines(ops, vdd, probe, state):
    reads = pattern.expected_reads(ops, state)
    flipping = pattern.flips(ops, state)
    half = _v(vdd / 2)
    out = []
    for w in range(16):
        for b in range(16):
            qn, qbn = probe(w, b)
            out.append(f".meas tran q0_w{w}_b{b} find v({qn}) at={_t(pattern.START_SAMPLE)}")
            out.append(f".meas tran qb0_w{w}_b{b} find v({qbn}) at={_t(pattern.START_SAMPLE)}")
    for k, op in enumerate(ops):
        td = _t(pattern.clock_rise(k) - pattern.SEARCH_LEAD)
        if op[0] == "R":
            at = _t(pattern.clock_fall(k) - pattern.SAMPLE_BEFORE_FALL)
            for b in range(16):
                out.append(f".meas tran d_c{k}_b{b} find v(dout{b}) at={at}")
            for b in range(16):
                if reads[k][b] == 0:
                    out.append(f".meas tran ta_c{k}_b{b} trig v(clk) val={half} rise=1 td={td}"
                               f" targ v(dout{b}) val={half} fall=1 td={td}")
        elif op[0] == "W" and flipping[k]:
            out.append(f".meas tran tclk_c{k} when v(clk)={half} rise=1 td={td}")
            new = [(op[2] >> b) & 1 for b in range(16)]
            for b in flipping[k]:
                qn, qbn = probe(op[1], b)
                edge = "rise" if new[b] else "fall"
                out.append(f".meas tran tflip_c{k}_b{b} when v({qn})=v({qbn}) {edge}=1 td={td}")
    out.append(f".meas tran ivdd_avg avg i(vvdd) from=0 to={_t(pattern.pattern_end(ops))}")
    return "\n".join(out) + "\n"


def old_save_lines(probe, extra=()):
    names = ["v(clk)", "i(vvdd)"] + [f"v(dout{b})" for b in range(16)] + list(extra)
    names += [f"v({node})" for w in range(16) for b in range(16) for node in probe(w, b)]
    return "\n".join(".save " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8)) + "\n"


def old_trim_measures(ops, state, vdd):
    lines = []
    for k, op in enumerate(ops):
        if op[0] != "W":
            continue
        ones = [b for b in range(16) if op[2] >> b & 1]
        rise, end = pattern.clock_rise(k), pattern.clock_fall(k) - pattern.SAMPLE_BEFORE_FALL
        for b in ones:
            lines.append(f".meas tran vgnd_c{k}_b{b} find v(xdut.xcol{b}.virgnd) at={end:.9g}")
            lines.append(f".meas tran vgpk_c{k}_b{b} max v(xdut.xcol{b}.virgnd) from={rise:.9g} to={end:.9g}")
    first = 4
    start = pattern.cycle_start(first) + pattern.INPUT_DELAY
    end = pattern.clock_fall(first) - pattern.SAMPLE_BEFORE_FALL
    times = [start + i * 25e-9 for i in range(int((end - start) / 25e-9) + 1)]
    for i, t in enumerate(times):
        lines.append(f".meas tran hdb_s{i} find v(xdut.hd_bias) at={t:.9g}")
    td = pattern.clock_rise(first) - pattern.SEARCH_LEAD
    lines.append(f".meas tran twl_c{first} when v(xdut.wl0)={vdd / 2:.6g} rise=1 td={td:.9g}")
    return "\n".join(lines) + "\n"


OLD_MACRO_BODY = '.param trim_code={code}\n.include "' + str(BENCHES / "macro.inc") + '"'


def old_macro_body(ops, state, vdd, code, extra_meas="", extra_save=()):
    probe = pattern.default_probe
    return "\n".join([OLD_MACRO_BODY.format(code=code), old_stimulus(ops, vdd), old_ic_lines(state, vdd, probe),
                      old_measure_lines(ops, vdd, probe, state), extra_meas, old_save_lines(probe, extra_save),
                      f".tran 10n {pattern.stop_time(ops):.9g} 0 100n"])


def old_assist_body(vdd, code):
    ops = [("I",)] * 2 + [("W", 5, 0x0000), ("W", 6, 0x0001)]
    state = [[1 if w == 5 else 0] + [0] * 15 for w in range(16)]
    keep = re.compile(r"^[vr](clk|wr_en|a[0-3]|din0)\b")
    stim, keeping = [], False
    for line in old_stimulus(ops, vdd).split("\n"):
        if line.startswith("+"):
            if keeping:
                stim.append(line)
            continue
        keeping = bool(keep.match(line))
        if keeping:
            stim.append(line)
    circuit = (BENCHES / "assist.sp").read_text()  # the circuit is the deck's own, both then and now
    circuit = circuit[circuit.index(".param trim_code=4"):circuit.index("* ---- stimulus")]
    lines = [circuit.replace(".param trim_code=4", f".param trim_code={code}"), "\n".join(stim)]
    for w in range(16):
        for column in ("xa", "xh"):
            q = vdd if state[w][0] else 0.0
            lines.append(f".ic v({column}.q{w})={q:.6g} v({column}.qb{w})={vdd - q:.6g}")
            lines.append(f".meas tran q0_{column}_w{w} find v({column}.q{w}) at=1e-08")
            lines.append(f".meas tran qb0_{column}_w{w} find v({column}.qb{w}) at=1e-08")
    for k, edge, word in ((2, "fall", 5), (3, "rise", 6)):
        td = pattern.clock_rise(k) - pattern.SEARCH_LEAD
        lines.append(f".meas tran tclk_c{k} when v(clk)={vdd / 2:.6g} rise=1 td={td:.9g}")
        for column in ("xa", "xh"):
            q, qb = f"{column}.q{word}", f"{column}.qb{word}"
            lines.append(f".meas tran tflip_{column}_c{k} when v({q})=v({qb}) {edge}=1 td={td:.9g}")
            lines.append(f".meas tran qend_{column}_c{k} find v({q}) at={pattern.clock_fall(k) - 100e-9:.9g}")
    lines.append(f".tran 10n {pattern.stop_time(ops):.9g} 0 100n")
    return "\n".join(lines)


def old_body(name, vdd, code):
    if name == "pattern":
        return old_macro_body(pattern.checkerboard_ops(), pattern.initial_state(), vdd, code)
    if name == "march":
        return old_macro_body(bench_march.march_ops(), pattern.initial_state(), vdd, code)
    if name == "access":
        return old_macro_body(*bench_access.access_case(), vdd, code)
    if name == "trim":
        ops, state = bench_trim.trim_case()
        extra = ["v(xdut.hd_bias)", "v(xdut.wl0)"] + [f"v(xdut.xcol{b}.virgnd)" for b in range(16)]
        return old_macro_body(ops, state, vdd, code, old_trim_measures(ops, state, vdd), extra)
    if name == "assist":
        return old_assist_body(vdd, code)
    raise AssertionError(name)


# ---------------------------------------------------------------- flattening

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


HOLD = re.compile(r"^bhold_\w+ (\S+) 0 i = time > 0 \? 0 : 1\*\(v\(\1\) - (.+)\)$")


def inline(text, seen=()):
    """TEXT with each .include of a file under benches/ replaced by that file (others kept)."""
    out = []
    for line in text.split("\n"):
        m = re.match(r'(?i)^\.include\s+"?([^\s"]+)"?\s*$', line)
        if m:
            path = Path(m[1]) if Path(m[1]).is_absolute() else BENCHES / m[1]
            if path.resolve().parent == BENCHES.resolve():
                assert path.is_file(), f"{path} is missing"
                assert path not in seen
                out.append(inline(path.read_text(), seen + (path,)))
                continue
        out.append(line)
    return "\n".join(out)


def evaluate(expression, vdd, code):
    names = {"vdd": vdd, "trim_code": code, "floor": math.floor}
    assert re.fullmatch(r"[\w.*/+\-() ]+", expression), expression
    return float(eval(expression, {"__builtins__": {}}, names))  # noqa: S307 - the project's own decks


def token(text):
    m = NUMBER.match(text)
    if m:
        return float(m[1]) * SCALE.get(m[2] or "", 1.0)
    return text


def statements(text, vdd, code):
    """The deck's statements, each a tuple of tokens (numbers as floats), lower case."""
    text = inline(text)
    joined = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = []
    for line in joined:
        # a start-state hold (una.pattern.hold_line) is compared as the .ic it stands for; its option
        # (the direct operating-point iteration skipped) has no .ic counterpart
        hold = HOLD.match(line)
        if hold:
            line = f".ic v({hold[1]})={hold[2]}"
        if line.lower() == pattern.HOLD_OPTION:
            continue
        line = re.sub(r"\{([^}]*)\}", lambda m: repr(evaluate(m[1], vdd, code)), line.lower())
        parts = [token(p) for p in re.split(r"[\s()=,]+", line) if p]
        out.append(tuple(parts))
    return out


def close(a, b):
    if len(a) != len(b):
        return False
    for x, y in zip(a, b):
        if isinstance(x, float) and isinstance(y, float):
            if not math.isclose(x, y, rel_tol=1e-12, abs_tol=1e-21):
                return False
        elif x != y:
            return False
    return True


def split(stmts):
    circuit = [s for s in stmts if not s[0].startswith(".")]
    dots = {}
    for s in stmts:
        if s[0].startswith("."):
            dots.setdefault(s[0], []).append(s)
    return circuit, dots


def keyed(rows, key):
    out = {}
    for row in rows:
        k = key(row)
        assert k not in out, f"{k} twice"
        out[k] = row
    return out


def assert_same_deck(new, old):
    new_circuit, new_dots = split(new)
    old_circuit, old_dots = split(old)
    assert len(new_circuit) == len(old_circuit)
    for a, b in zip(new_circuit, old_circuit):  # sources and devices in the old order
        assert close(a, b), f"{a[:12]} != {b[:12]}"
    assert set(new_dots) == set(old_dots)
    # .ic: every node's value
    ic = lambda rows: {r[i + 1]: r[i + 2] for r in rows for i in range(1, len(r), 3)}  # noqa: E731  (v node value)
    new_ic, old_ic = ic(new_dots.get(".ic", [])), ic(old_dots.get(".ic", []))
    assert new_ic.keys() == old_ic.keys()
    assert all(math.isclose(new_ic[n], old_ic[n], rel_tol=1e-12, abs_tol=1e-21) for n in new_ic)
    # .meas: every definition, by name
    new_meas = keyed(new_dots[".meas"], lambda r: r[2])
    old_meas = keyed(old_dots[".meas"], lambda r: r[2])
    assert new_meas.keys() == old_meas.keys()
    for name in new_meas:
        assert close(new_meas[name], old_meas[name]), f"{new_meas[name]} != {old_meas[name]}"
    # .save: the same vectors; .param and .tran: the same lines
    saved = lambda rows: sorted(x for r in rows for x in r[1:])  # noqa: E731
    assert saved(new_dots.get(".save", [])) == saved(old_dots.get(".save", []))
    for kind in (".param", ".tran"):
        assert len(new_dots.get(kind, [])) == len(old_dots.get(kind, []))
        for a, b in zip(new_dots.get(kind, []), old_dots.get(kind, [])):
            assert close(a, b), f"{a} != {b}"
    return len(new_meas), len(new_ic)


# ---------------------------------------------------------------- the tests

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("name", ["pattern", "access", "trim", "march", "assist"])
def test_deck_gives_what_the_old_writer_gave(name, vdd):
    new = statements(bench_common.bench_body(name, CODE), vdd, CODE)
    old = statements(old_body(name, vdd, CODE), vdd, CODE)
    measures, ics = assert_same_deck(new, old)
    assert measures > 10 and ics >= 32


def test_the_comparison_sees_a_changed_level_threshold_and_ic():
    """The flattening does not hide a difference: a level, a threshold, a breakpoint or an .ic value
    that differs fails the comparison."""
    old = old_body("access", 0.5, CODE)
    new = bench_common.bench_body("access", CODE)
    assert_same_deck(statements(new, 0.5, CODE), statements(old, 0.5, CODE))
    for a, b in ((" 2.2525e-05 0.5 ", " 2.2525e-05 0.45 "),  # a level of clk
                 ("val=0.25 rise=1 td=2.7e-05", "val=0.24 rise=1 td=2.7e-05"),  # a threshold
                 ("2.2475e-05 0 2.2525e-05", "2.2475e-05 0 2.2535e-05"),  # a breakpoint
                 (".ic v(xdut.xcol0.q0)=0 ", ".ic v(xdut.xcol0.q0)=0.05 ")):  # a start value
        assert a in old, a
        with pytest.raises(AssertionError):
            assert_same_deck(statements(new, 0.5, CODE), statements(old.replace(a, b, 1), 0.5, CODE))
    # and a start value of the new deck's holds
    held = inline(new)
    a = "bhold_w0_b0_q xdut.xcol0.q0 0 i = time > 0 ? 0 : 1*(v(xdut.xcol0.q0) - 0)"
    assert a in held, a
    with pytest.raises(AssertionError):
        assert_same_deck(statements(held.replace(a, a[:-2] + "0.05)", 1), 0.5, CODE), statements(old, 0.5, CODE))


def test_committed_generated_files_are_the_generators(tmp_path):
    written = decks.write_all(tmp_path)
    names = sorted(p.name for p in written)
    assert names == sorted(set(names))
    for path in written:
        committed = BENCHES / path.name
        assert committed.is_file(), f"{committed} is not committed (make decks)"
        assert path.read_text() == committed.read_text(), f"{committed} is not what `make decks` writes"
        first = path.read_text().split("\n")[0]
        assert first.startswith("* GENERATED by `make decks` (python3 -m una decks benches; una/"), first


def test_every_include_of_a_bench_deck_exists_and_every_generated_include_is_used():
    used = set()
    for deck in BENCHES.glob("*.sp"):
        for target in re.findall(r'(?mi)^\.include\s+"?([^\s"]+)"?\s*$', deck.read_text()):
            if not target.startswith(".."):
                assert (BENCHES / target).is_file(), f"{deck.name}: {target}"
                used.add(target)
    generated = {p.name for p in BENCHES.glob("*.inc") if p.read_text().startswith("* GENERATED")}
    assert generated and generated <= used


def test_generated_includes_hold_no_supply_number():
    """Levels and thresholds in the generated includes are {vdd} expressions: no PWL level, .ic
    value or measure threshold is a number other than 0."""
    for path in BENCHES.glob("*.inc"):
        text = path.read_text()
        if not text.startswith("* GENERATED"):
            continue
        for m in re.finditer(r"\.ic (.*)", text):
            assert set(re.findall(r"=(\S+)", m[1])) <= {"0", "{vdd}"}, (path.name, m[0])
        assert not re.search(r"\bval=(?!\{0\.5\*vdd\})", text), path.name
        assert not re.search(r"\bwhen v\([^)]*\)=(?!\{0\.5\*vdd\}|v\()", text), path.name
        for pwl in re.findall(r"PWL\(([^)]*)\)", text):
            levels = pwl.replace("+", " ").split()[1::2]
            assert set(levels) <= {"0", "{vdd}"}, path.name


def test_the_deck_measures_that_an_include_leaves_out_must_be_in_the_deck(tmp_path, monkeypatch):
    text = (BENCHES / "access.sp").read_text().replace(".meas tran tclk_c4 ", ".meas tran tclk_cx ")
    (tmp_path / "access.sp").write_text(text)
    monkeypatch.setattr(bench_common, "BENCHES", tmp_path)
    with pytest.raises(UnaError, match="tclk_c4"):
        bench_access.write_decks(tmp_path)


def test_bench_body_refuses_a_missing_include(tmp_path, monkeypatch):
    (tmp_path / "pattern.sp").write_text(".param trim_code=4\n.include macro.inc\n.include pattern_stim.inc\n")
    (tmp_path / "macro.inc").write_text("* fixture\n")
    monkeypatch.setattr(bench_common, "BENCHES", tmp_path)
    with pytest.raises(UnaError, match="pattern_stim.inc: no such file"):
        bench_common.bench_body("pattern", 4)


def test_trim_settle_times_are_the_measured_samples():
    times = bench_trim.settle_times()
    text = (BENCHES / "trim_meas.inc").read_text()
    found = [float(t) for t in re.findall(r"(?m)^\.meas tran hdb_s\d+ find v\(xdut\.hd_bias\) at=(\S+)$", text)]
    assert found == pytest.approx(times, rel=1e-9) and len(times) == 147

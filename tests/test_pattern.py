"""pattern.py: the specification's pattern, its stimulus, .ic and measures (levels as {vdd}
expressions), and the checker on small synthetic figure sets (no ngspice)."""

import os
import re

import pytest

from una import pattern as P
from una.errors import UnaError

VDD = 0.45
OPS = P.checkerboard_ops()
STATE = P.initial_state()


def probe(word, bit):
    return (f"xdut.xcol{bit}.q{word}", f"xdut.xcol{bit}.qb{word}")


def clean_values(ops=OPS, state=STATE, vdd=VDD, t0=0.0):
    """The figures of a flawless run: reads right, access 0.8 us, writes 0.4 us."""
    v = {}
    for w in range(16):
        for b in range(16):
            v[f"q0_w{w}_b{b}"] = vdd * state[w][b]
            v[f"qb0_w{w}_b{b}"] = vdd * (1 - state[w][b])
    reads = P.expected_reads(ops, state)
    flips = P.flips(ops, state)
    for k, op in enumerate(ops):
        if op[0] == "R":
            for b in range(16):
                v[f"d_c{k}_b{b}"] = 0.449 if reads[k][b] else 0.001
                if reads[k][b] == 0:
                    v[f"ta_c{k}_b{b}"] = 0.8e-6 - 1e-9 * b
        if flips[k]:
            v[f"tclk_c{k}"] = P.clock_rise(k, t0) + 1e-9
            for b in flips[k]:
                v[f"tflip_c{k}_b{b}"] = P.clock_rise(k, t0) + 1e-9 + 0.4e-6 - 1e-9 * b
    v["ivdd_avg"] = -1.5e-6
    return v


# ---------------------------------------------------------------- the pattern

def test_checkerboard_pattern():
    assert len(OPS) == 80
    assert P.checkerboard(0) == 0xAAAA and P.checkerboard(1) == 0x5555
    assert [op[0] for op in OPS] == ["W"] * 16 + ["R"] * 16 + ["W"] * 16 + ["R"] * 32
    assert [op[1] for op in OPS] == list(range(16)) * 5
    for w in range(16):
        for b in range(16):
            assert (OPS[w][2] >> b) & 1 == (w + b) % 2
            assert STATE[w][b] == 1 - (w + b) % 2  # start: the inverse checkerboard
    assert OPS[32][2] == P.inverse(OPS[0][2]) and OPS[64] == OPS[48]
    # Every bit flips in both write passes.
    assert all(len(f) == 16 for f in P.flips(OPS, STATE)[:16] + P.flips(OPS, STATE)[32:48])


def test_ops_consistency_is_checked():
    bad = list(OPS)
    bad[20] = ("R", 4, P.inverse(OPS[20][2]))
    with pytest.raises(UnaError, match="cycle 20"):
        P.expected_reads(bad, STATE)
    with pytest.raises(UnaError):
        P.measure_lines(bad, probe)
    for op in [("X", 1, 2), ("W", 16, 0), ("R", 1, 1 << 16), ("I", 3), ()]:
        with pytest.raises(UnaError):
            P.stimulus([op])


# ---------------------------------------------------------------- stimulus

def pwl_points(text, pin, vdd=VDD):
    """The PWL points of PIN's source, with the level {vdd} read as VDD."""
    m = re.search(rf"^v{pin} {pin}_src 0 PWL\((.*?)\)", text, re.S | re.M)
    assert m, pin
    words = m.group(1).replace("+", " ").split()
    assert set(words[1::2]) <= {"0", "{vdd}"}  # levels are the supply parameter, never a number
    nums = [vdd if x == "{vdd}" else float(x) for x in words]
    return list(zip(nums[0::2], nums[1::2]))


def test_stimulus_clock_and_inputs():
    text = P.stimulus(OPS)
    pins = ["clk", "wr_en"] + [f"a{i}" for i in range(4)] + [f"din{b}" for b in range(16)]
    for pin in pins:
        assert f"r{pin} {pin}_src {pin} 100k" in text
        pts = pwl_points(text, pin)
        assert pts[0][0] == 0.0
        assert all(t1 > t0 for (t0, _), (t1, _) in zip(pts, pts[1:]))
        assert all(v in (0.0, VDD) for _, v in pts)
    clk = pwl_points(text, "clk")
    assert len(clk) == 1 + 2 * 160  # 80 rises and 80 falls, one ramp each
    for k in range(80):
        rise = clk[1 + 4 * k: 3 + 4 * k]
        fall = clk[3 + 4 * k: 5 + 4 * k]
        assert rise == [(pytest.approx(k * 5e-6 + 2.5e-6 - 25e-9), 0.0),
                        (pytest.approx(k * 5e-6 + 2.5e-6 + 25e-9), VDD)]
        assert fall == [(pytest.approx((k + 1) * 5e-6 - 25e-9), VDD),
                        (pytest.approx((k + 1) * 5e-6 + 25e-9), 0.0)]
    # wr_en: 1 in cycles 0..15 and 32..47; changes centred 1.25 us into a cycle.
    wr = pwl_points(text, "wr_en")
    assert wr[0] == (0.0, VDD)
    edges = [round((a[0] + b[0]) / 2, 12) for a, b in zip(wr[1::2], wr[2::2])]
    assert edges == [round(16 * 5e-6 + 1.25e-6, 12), round(32 * 5e-6 + 1.25e-6, 12),
                     round(48 * 5e-6 + 1.25e-6, 12)]
    for a, b in zip(wr[1::2], wr[2::2]):
        assert b[0] - a[0] == pytest.approx(50e-9)
    # a0 toggles every cycle: 79 changes, each mid-precharge.
    a0 = pwl_points(text, "a0")
    assert len(a0) == 1 + 2 * 79
    assert (a0[1][0] + a0[2][0]) / 2 == pytest.approx(5e-6 + 1.25e-6)


def test_stimulus_t0_and_idle():
    ops = [("W", 3, 0x00FF), ("I",), ("R", 3, 0x00FF)]
    text = P.stimulus(ops, t0=10e-6)
    clk = pwl_points(text, "clk", 0.5)
    # Two accesses only (the idle cycle has no clock), shifted by t0.
    assert len(clk) == 1 + 2 * 4
    assert (clk[1][0] + clk[2][0]) / 2 == pytest.approx(10e-6 + 2.5e-6)
    assert (clk[5][0] + clk[6][0]) / 2 == pytest.approx(10e-6 + 2 * 5e-6 + 2.5e-6)
    wr = pwl_points(text, "wr_en", 0.5)
    assert wr[0] == (0.0, 0.5) and len(wr) == 3  # falls once, for the idle cycle
    assert (wr[1][0] + wr[2][0]) / 2 == pytest.approx(10e-6 + 5e-6 + 1.25e-6)
    with pytest.raises(UnaError):
        P.stimulus(ops, t0=-1e-6)


def test_ic_lines():
    text = P.ic_lines(STATE, probe)
    assert not any(ln.startswith(".ic") for ln in text.splitlines())
    lines = [ln for ln in text.splitlines() if ln.startswith("bhold_")]
    assert len(lines) == 512
    assert len(set(ln.split()[0] for ln in lines)) == 512  # every hold its own element
    # w0 b0 = 1, w0 b1 = 0; each hold acts in the operating point only (time = 0)
    assert "bhold_w0_b0_q xdut.xcol0.q0 0 i = time > 0 ? 0 : 1*(v(xdut.xcol0.q0) - {vdd})" in lines
    assert "bhold_w0_b0_qb xdut.xcol0.qb0 0 i = time > 0 ? 0 : 1*(v(xdut.xcol0.qb0) - 0)" in lines
    assert "bhold_w0_b1_q xdut.xcol1.q0 0 i = time > 0 ? 0 : 1*(v(xdut.xcol1.q0) - 0)" in lines
    assert P.HOLD_OPTION in text.splitlines()


def test_hold_line():
    assert P.hold_line("a_1", "x.q", "{vdd}") == "bhold_a_1 x.q 0 i = time > 0 ? 0 : 1*(v(x.q) - {vdd})"
    with pytest.raises(UnaError):
        P.hold_line("x.q", "x.q", "0")
    with pytest.raises(UnaError):
        P.hold_line("", "x.q", "0")


def test_probe_names_are_the_columns_storage_ports():
    """A hold on a misspelt node makes a node of its own (an .ic there only warned): every node the
    benches hold or probe must be a storage port of una_column (q<w>, qb<w>), which the drawn column
    labels, of an instance xcol<b> of spice/una_sram.spice."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    column = open(os.path.join(root, "spice", "una_column.spice")).read()
    ports = column.split(".subckt una_column", 1)[1].split("\n")[0].split()
    tiling = open(os.path.join(root, "spice", "una_sram.spice")).read()
    for w in range(16):
        for b in range(16):
            q, qb = P.default_probe(w, b)
            assert q == f"xdut.xcol{b}.q{w}" and qb == f"xdut.xcol{b}.qb{w}"
            assert f"\nxcol{b} " in tiling
    # the cell's storage nodes are the column's nets q<w>, qb<w>: in the schematic as cell ports
    for w in range(16):
        assert f"xcell{w} bl wl{w} wln{w} q{w} qb{w} " in column
    with pytest.raises(UnaError):
        P.ic_lines([[0] * 16] * 15, probe)
    with pytest.raises(UnaError):
        P.ic_lines([[2] * 16] * 16, probe)


def test_measure_lines():
    text = P.measure_lines(OPS, probe)
    meas = [ln for ln in text.splitlines() if ln.startswith(".meas tran ")]
    names = [ln.split()[2] for ln in meas]
    assert len(names) == len(set(names))
    count = lambda prefix: sum(n.startswith(prefix) for n in names)  # noqa: E731
    assert count("q0_") == 256 and count("qb0_") == 256
    assert count("d_c") == 48 * 16
    assert count("ta_c") == 48 * 8  # reads of 0: half the bits of a checkerboard
    assert count("tclk_c") == 32 and count("tflip_c") == 32 * 16
    assert names[-1] == "ivdd_avg"
    assert ".meas tran d_c16_b3 find v(dout3) at=8.49e-05" in meas
    # Cycle 16 reads word 0 = 0xAAAA: bit 0 is 0, so it has an access measure.
    assert (".meas tran ta_c16_b0 trig v(clk) val={0.5*vdd} rise=1 td=8.2e-05 "
            "targ v(dout0) val={0.5*vdd} fall=1 td=8.2e-05") in meas
    assert ".meas tran tclk_c0 when v(clk)={0.5*vdd} rise=1 td=2e-06" in meas
    assert not any(n == "ta_c16_b1" for n in names)
    # Cycle 0 writes 0xAAAA over 0x5555: bit 0 goes 1 -> 0 (Q falls through QB).
    assert ".meas tran tflip_c0_b0 when v(xdut.xcol0.q0)=v(xdut.xcol0.qb0) " \
           "fall=1 td=2e-06" in meas
    assert ".meas tran tflip_c0_b1 when v(xdut.xcol1.q0)=v(xdut.xcol1.qb0) " \
           "rise=1 td=2e-06" in meas
    assert ".meas tran q0_w5_b3 find v(xdut.xcol3.q5) at=1e-08" in meas
    assert ".meas tran ivdd_avg avg i(vvdd) from=0 to=0.0004" in meas
    assert P.stop_time(OPS) > 400e-6 + 25e-9


def test_measure_lines_no_flip_no_write_measure():
    ops = [("W", 0, 0x5555), ("R", 0, 0x5555)]  # writes what word 0 already holds
    text = P.measure_lines(ops, probe)
    assert "tflip_" not in text and "tclk_" not in text
    rep = P.check(ops, STATE, clean_values(ops), VDD)
    assert rep.write_time_us is None and rep.write_failures == 0


# ---------------------------------------------------------------- check

def test_clean_run():
    rep = P.check(OPS, STATE, clean_values(), VDD)
    assert rep.bit_errors == 0 and rep.errors == []
    assert rep.read_access_us == pytest.approx(0.8)
    assert rep.write_time_us == pytest.approx(0.4)
    assert rep.write_failures == 0 and rep.start_ok
    assert rep.avg_power_uw == pytest.approx(0.45 * 1.5)
    assert rep.figures() == {"bit_errors": 0.0, "read_access_us": pytest.approx(0.8),
                             "write_time_us": pytest.approx(0.4), "write_failures": 0.0,
                             "avg_power_uw": pytest.approx(0.675)}


def test_names_are_case_insensitive():
    values = {k.upper(): v for k, v in clean_values().items()}
    assert P.check(OPS, STATE, values, VDD).bit_errors == 0


def test_one_flipped_bit():
    v = clean_values()
    # Cycle 20 reads word 4, whose bit 5 holds (4 + 5) % 2 = 1: it reads 0 instead.
    v["d_c20_b5"] = 0.001
    rep = P.check(OPS, STATE, v, VDD)
    assert rep.bit_errors == 1
    e = rep.errors[0]
    assert (e.cycle, e.word, e.bit, e.kind) == (20, 4, 5, "data")


def test_destructive_read_shows_in_second_pass_only():
    v = clean_values()
    # Word 6 bit 3 reads right in the first pass after the inverse write (cycle 54)
    # and wrong in the second (cycle 70): the first read destroyed it.
    want = (6 + 3 + 1) % 2  # the inverse checkerboard
    v["d_c70_b3"] = 0.449 if want == 0 else 0.001
    rep = P.check(OPS, STATE, v, VDD)
    assert rep.bit_errors == 1
    assert [(e.cycle, e.word, e.bit) for e in rep.errors] == [(70, 6, 3)]


def test_failed_measures_count_as_errors():
    v = clean_values()
    del v["d_c17_b2"]  # a sample that found nothing
    rep = P.check(OPS, STATE, v, VDD)
    assert [(e.cycle, e.word, e.bit, e.kind) for e in rep.errors] == [(17, 1, 2, "no sample")]
    v = clean_values()
    del v["ta_c18_b0"]  # word 2 bit 0 is 0: a read of 0 whose access found nothing
    rep = P.check(OPS, STATE, v, VDD)
    assert [(e.cycle, e.bit, e.kind) for e in rep.errors] == [(18, 0, "no access")]
    assert rep.read_access_us == pytest.approx(2.4)  # the whole window, a lower bound


def test_early_access_is_an_error():
    v = clean_values()
    v["ta_c18_b0"] = -0.3e-6
    rep = P.check(OPS, STATE, v, VDD)
    assert [(e.cycle, e.bit, e.kind) for e in rep.errors] == [(18, 0, "early access")]


def test_write_failures():
    v = clean_values()
    del v["tflip_c3_b7"]  # the cell never flipped
    v["tflip_c40_b2"] = P.clock_rise(40) + 3e-6  # flipped after clk fell
    rep = P.check(OPS, STATE, v, VDD)
    assert rep.write_failures == 2
    assert [(e.cycle, e.word, e.bit, e.kind) for e in rep.write_errors] == [
        (3, 3, 7, "write"), (40, 8, 2, "late write")]
    assert rep.write_time_us == pytest.approx(2.5)
    assert rep.bit_errors == 0  # the reads are judged on their own samples


@pytest.mark.parametrize("change", [
    {"q0_w3_b4": 0.2, "qb0_w3_b4": 0.25},  # metastable start (a DC point at vdd/2)
    {"q0_w0_b0": 0.0, "qb0_w0_b0": 0.45},  # the wrong state
    {"q0_w9_b9": 0.44, "qb0_w9_b9": 0.05},  # |Q - QB| = 0.39 < 0.9 vdd
])
def test_bad_start_state(change):
    v = clean_values()
    v.update(change)
    with pytest.raises(UnaError, match="start state"):
        P.check(OPS, STATE, v, VDD)


@pytest.mark.parametrize("name", ["q0_w15_b15", "qb0_w0_b0", "ivdd_avg", "tclk_c33"])
def test_missing_required_figures(name):
    v = clean_values()
    del v[name]
    with pytest.raises(UnaError, match=f"measure {name} found nothing"):
        P.check(OPS, STATE, v, VDD)


def test_nan_required_figure():
    v = clean_values()
    v["ivdd_avg"] = float("nan")
    with pytest.raises(UnaError):
        P.check(OPS, STATE, v, VDD)


def test_t0_shift_in_check():
    ops = [("I",), ("W", 0, 0xAAAA), ("R", 0, 0xAAAA)]
    v = clean_values(ops, t0=20e-6)
    rep = P.check(ops, STATE, v, VDD)
    assert rep.bit_errors == 0 and rep.write_time_us == pytest.approx(0.4)


def test_probe_template():
    pr = P.probe_from_template("xdut.xc{bit}.{node}_w{word}")
    assert pr(3, 12) == ("xdut.xc12.q_w3", "xdut.xc12.qb_w3")
    assert P.default_probe(5, 3) == ("xdut.xcol3.q5", "xdut.xcol3.qb5")
    with pytest.raises(UnaError):
        P.probe_from_template("xdut.xcol{bit}")
    with pytest.raises(UnaError):  # no {node}: Q and QB would be one name
        P.probe_from_template("xdut.xcol{bit}.q{word}")


def test_an_access_found_in_a_later_cycle_is_an_error_and_no_figure():
    """A read of 0 whose dout fell only in a later cycle (the target search ran on) is a bit error,
    and its time is not taken as an access time."""
    ops, state = OPS, STATE
    values = clean_values(ops, state)
    k = next(i for i, op in enumerate(ops) if op[0] == "R")
    b = next(bit for bit in range(16) if P.expected_reads(ops, state)[k][bit] == 0)
    values[f"ta_c{k}_b{b}"] = 13.2e-6
    report = P.check(ops, state, values, VDD)
    assert report.bit_errors == 1 and report.errors[0].kind == "late access"
    assert report.read_access_us < 13


def test_a_wrong_read_of_0_without_access_counts_as_an_access_failure():
    """A read of 0 that reads wrong and whose access found nothing is one bit error of kind data,
    and also an access failure, so that no access time is taken from the window."""
    ops, state = OPS, STATE
    values = clean_values(ops, state)
    k = next(i for i, op in enumerate(ops) if op[0] == "R")
    b = next(bit for bit in range(16) if P.expected_reads(ops, state)[k][bit] == 0)
    values[f"d_c{k}_b{b}"] = 0.449
    del values[f"ta_c{k}_b{b}"]
    report = P.check(ops, state, values, VDD)
    assert report.bit_errors == 1 and report.errors[0].kind == "data"
    assert report.access_failures == 1

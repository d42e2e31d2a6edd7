"""spice.py: header handling, deck composition, the parse rules on recorded logs, run()."""

import os
import stat

import pytest

from una.errors import UnaError
from una import spice

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8", newline="") as f:
        return f.read()


HEADER = """.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option seed=7
.temp 27
.param vdd=0.5
"""


# ---------------------------------------------------------------- header

def test_read_header(tmp_path):
    p = tmp_path / "header.spice"
    p.write_text(HEADER)
    assert spice.read_header(str(p)) == HEADER


def test_read_header_missing_or_empty(tmp_path):
    with pytest.raises(UnaError, match="cannot read header"):
        spice.read_header(str(tmp_path / "none.spice"))
    p = tmp_path / "empty.spice"
    p.write_text("\n")
    with pytest.raises(UnaError, match="empty"):
        spice.read_header(str(p))


def test_retarget_replaces_both_lines():
    out = spice.retarget(HEADER, vdd=0.45, temp=0)
    assert ".temp 0\n" in out and ".param vdd=0.45\n" in out
    assert ".temp 27" not in out and "vdd=0.5" not in out
    assert ".option seed=7" in out and "sky130.lib.spice\" tt" in out


def test_retarget_keeps_what_is_not_given_and_other_params():
    h = ".TEMP 70\n.param vddio=3.0 vdd = 0.55 other=1\n"
    out = spice.retarget(h, temp=27)
    assert out.splitlines()[0] == ".temp 27"
    assert out.splitlines()[1] == ".param vddio=3.0 vdd = 0.55 other=1"
    out = spice.retarget(h, vdd=0.5)
    assert out.splitlines()[1] == ".param vddio=3.0 vdd = 0.5 other=1"


@pytest.mark.parametrize("header,missing", [
    (".param vdd=0.5\n", ".temp"),
    (".temp 27\n", ".param vdd="),
    (".temp 27\n.param vddio=3.0\n", ".param vdd="),
])
def test_retarget_needs_both_lines(header, missing):
    with pytest.raises(UnaError, match=missing.replace(".", r"\.")):
        spice.retarget(header, vdd=0.5, temp=27)


def test_retarget_rejects_non_numbers():
    with pytest.raises(UnaError):
        spice.retarget(HEADER, vdd=float("nan"))


# ---------------------------------------------------------------- compose

def test_compose_order():
    deck = spice.compose(HEADER, "/x/netlist.spice", ["/x/a.sp", "/x/b.sp"],
                         "vdd vdd 0 {vdd}\n.tran 1n 1u\n", "una test deck")
    lines = deck.splitlines()
    assert lines[0] == "una test deck"
    assert lines[1:5] == HEADER.splitlines()
    assert lines[5:8] == ['.include "/x/netlist.spice"', '.include "/x/a.sp"',
                          '.include "/x/b.sp"']
    assert lines[8:10] == ["vdd vdd 0 {vdd}", ".tran 1n 1u"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("body,title", [
    ("r1 a 0 1k\n.end\n", "t"),
    ("r1 a 0 1k\n", "two\nlines"),
    ("r1 a 0 1k\n", "  "),
])
def test_compose_rejects(body, title):
    with pytest.raises(UnaError):
        spice.compose(HEADER, "/x/n.spice", [], body, title)


# ---------------------------------------------------------------- parse rules (recorded logs)

def test_parse_recorded_measures():
    r = spice.parse_log(case("meas_ok.log"))
    assert r.values["vout"] == pytest.approx(0.3837283)
    assert r.values["tr"] == pytest.approx(8.521656e-07)
    assert r.values["iavg"] == pytest.approx(-1.524089e-04)
    assert r.values["vmax"] == pytest.approx(0.4572263)
    assert sorted(r.failed) == ["tcross", "tlate"]
    assert r.get("vout") == pytest.approx(0.3837283)
    with pytest.raises(UnaError, match="measure tlate found nothing"):
        r.get("tlate")
    with pytest.raises(UnaError, match="measure nosuch found nothing"):
        r.get("nosuch")


def test_parse_forms_written_by_hand():
    r = spice.parse_log(case("figures_forms.log"))
    assert r.values["d_c16_b0"] == pytest.approx(0.4499)
    assert r.values["ta_c16_b1"] == pytest.approx(1.234e-6)  # names are case-insensitive
    assert r.get("TA_C16_B1") == pytest.approx(1.234e-6)
    assert r.values["ivdd_avg"] == pytest.approx(-1.1e-7)
    assert r.values["vmax"] == pytest.approx(0.4572263)
    assert r.values["x"] == 2.5
    assert r.values["level_c0"] == 0.06  # last value kept
    assert ("level_c0", 0.05) in r.entries and ("level_c0", 0.06) in r.entries
    assert r.failed == ["tflip_c0_b3"]
    assert "stack" not in r.values and "total" not in r.values
    with pytest.raises(UnaError):
        r.get("tflip_c0_b3")


def test_parse_recorded_alterparam_levels():
    r = spice.parse_log(case("alter_levels.log"))
    assert [round(r.values[f"level_c{c}"] * 1e3, 4) for c in range(8)] == [
        50.0, 50.8982, 51.7928, 52.6839, 53.5714, 54.4554, 55.336, 56.213]


def test_parse_recorded_sky130_log_is_clean():
    r = spice.parse_log(case("butterfly_tt.log"))
    assert r.values == {} and r.failed == []


@pytest.mark.parametrize("log,match", [
    ("meas_novector.log", "no such vector"),
    ("unknown_subckt.log", "unknown subckt"),
    ("missing_include.log", "Could not find include file"),
    ("timestep.log", "Timestep too small"),
    ("param_failed.log", "Undefined parameter"),
    ("echo_failed.log", "no such variable"),
    ("ic_nonode.log", "IC on non-existent node"),
])
def test_parse_recorded_errors(log, match):
    with pytest.raises(UnaError, match=match):
        spice.parse_log(case(log))


@pytest.mark.parametrize("line", [
    "ERROR: fatal error in ngspice, exit(1)",
    "run simulation(s) aborted",
    "Unable to open file models.lib",
    "could not find a valid modelname",
    "Too few parameters for subcircuit type \"una_bitcell\" (instance: xx1)",
    "Too many parameters for subcircuit type \"una_bitcell\" (instance: xx1)",
    "doAnalyses: iteration limit reached",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "warning: include: error: bad path",
])
def test_parse_error_lines(line):
    with pytest.raises(UnaError):
        spice.parse_log("vout = 1.0\n" + line + "\nvx = 2.0\n")


@pytest.mark.parametrize("line", [
    "b1echo = ",
    "vout = 1.2.3",
    "vout = nan",
    "vout = inf",
    "vout = 3 volts",
    "vout = 1e-3xyz",
])
def test_parse_unreadable_values(line):
    with pytest.raises(UnaError, match="vout|b1echo"):
        spice.parse_log("  Measurements for Transient Analysis\n" + line + "\n")


def test_parse_ignores_prose_with_equals():
    r = spice.parse_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                        "Total elapsed time (seconds) = 0.008 \nvout = 1\n")
    assert r.values == {"vout": 1.0}


# ---------------------------------------------------------------- run()

def _script(path, text):
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_run_without_ngspice(tmp_path):
    with pytest.raises(UnaError, match="ngspice not found"):
        spice.run("t\n.end\n", str(tmp_path), "deck", ngspice="nokit-ngspice")


def test_run_nonzero_exit(tmp_path):
    fake = _script(tmp_path / "fake", "echo 'vout = 1.0'\necho 'Error: broken'\nexit 3\n")
    with pytest.raises(UnaError, match="exited with 3: Error: broken"):
        spice.run("t\n.end\n", str(tmp_path / "run"), "deck", ngspice=fake)
    assert (tmp_path / "run" / "deck.sp").read_text() == "t\n.end\n"
    assert "vout = 1.0" in (tmp_path / "run" / "deck.log").read_text()


def test_run_timeout(tmp_path):
    fake = _script(tmp_path / "slow", "sleep 5\necho 'vout = 1.0'\n")
    with pytest.raises(UnaError, match="timed out"):
        spice.run("t\n.end\n", str(tmp_path), "deck", minutes=0.01, ngspice=fake)


def test_run_bad_name(tmp_path):
    with pytest.raises(UnaError):
        spice.run("t\n.end\n", str(tmp_path), "../escape")


def test_run_ngspice_ideal_resistors(tmp_path):
    """The one test that runs ngspice: an ideal divider through compose() and run()."""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt divider top mid bot\nr1 top mid 1k\nr2 mid bot 3k\n.ends\n")
    header = ".temp 27\n.param vdd=0.5\n"
    body = """vdd top 0 PWL(0 0 1u {vdd} 2u {vdd})
x1 top mid 0 divider
c1 mid 0 1p
.control
set num_threads=1
.endc
.tran 10n 2u
.meas tran vmid find v(mid) at=1.5u
.meas tran tnever when v(mid)=0.49
"""
    deck = spice.compose(spice.retarget(header, vdd=0.4), str(netlist), [], body, "una divider")
    r = spice.run(deck, str(tmp_path / "ok"), "divider", minutes=1)
    assert r.get("vmid") == pytest.approx(0.3, rel=1e-3)  # 0.4 V * 3k / 4k
    assert r.failed == ["tnever"]
    with pytest.raises(UnaError, match="measure tnever found nothing"):
        r.get("tnever")
    # A syntax error: an unknown subcircuit voids the run.
    bad = spice.compose(header, str(netlist), [], body.replace("divider", "nokit_divider"),
                        "una broken divider")
    with pytest.raises(UnaError, match="unknown subckt"):
        spice.run(bad, str(tmp_path / "bad"), "divider", minutes=1)

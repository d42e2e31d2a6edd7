"""The command line: python3 -m una snm / pattern-stim, errors and exit codes."""

import os
import re
import subprocess
import sys

import pytest

from una.__main__ import COMMANDS, main
from una.snm import butterfly, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
HOLD = os.path.join(CASES, "butterfly_hold_tt.txt")
READ = os.path.join(CASES, "butterfly_read_tt.txt")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures(out):
    res = {}
    for line in out.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, line
        res[name] = float(value)
    return res


def snm_mv(path):
    t, _ = read_table(path)
    return butterfly(t[:, 0], t[:, 1], t[:, 2], t[:, 3]).snm * 1e3


def test_dispatch_table():
    # signoff/una_sram.toml calls the bench commands by these names
    assert set(COMMANDS) >= {"snm", "pattern-stim", "pattern", "march", "access", "trim", "assist",
                             "butterfly", "standby-post", "decks", "sigma-check", "plot-butterfly"}


def test_snm_hold_and_read(capsys):
    assert main(["snm", HOLD, "--hold", "1,2", "--read", f"{READ}:1,2"]) == 0
    out, err = capsys.readouterr()
    figs = figures(out)
    assert list(figs) == ["hold_snm_mv", "read_snm_mv"] and err == ""
    assert figs["hold_snm_mv"] == pytest.approx(snm_mv(HOLD), abs=1e-3)
    assert figs["read_snm_mv"] == pytest.approx(snm_mv(READ), abs=1e-3)
    assert 50 < figs["read_snm_mv"] < figs["hold_snm_mv"]


def test_snm_single_scale_and_names(tmp_path, capsys):
    t, _ = read_table(HOLD)
    p = tmp_path / "ss.txt"
    with open(p, "w") as f:
        f.write("v-sweep v(qa) v(qbb)\n")
        for row in t:
            f.write(f"{row[0]:.8e} {row[1]:.8e} {row[3]:.8e}\n")
    assert main(["snm", str(p), "--single-scale", "--droop", "v(qa),v(qbb)"]) == 0
    figs = figures(capsys.readouterr().out)
    assert figs["droop_hold_snm_mv"] == pytest.approx(snm_mv(HOLD), abs=1e-3)
    assert main(["snm", str(p), "--single-scale", "--hold", "1,2"]) == 0
    assert figures(capsys.readouterr().out)["hold_snm_mv"] == pytest.approx(snm_mv(HOLD), abs=1e-3)


def test_snm_monostable_prints_negative(tmp_path, capsys):
    import numpy as np
    x = np.linspace(0, 0.45, 451)
    ya = np.interp(x, [0.10, 0.20], [0.25, 0.0])  # high level under B's fall
    yb = np.interp(x, [0.28, 0.32], [0.45, 0.0])
    p = tmp_path / "mono.txt"
    np.savetxt(p, np.column_stack([x, ya, x, yb]))
    assert main(["snm", str(p), "--read", "1,2"]) == 0
    assert figures(capsys.readouterr().out)["read_snm_mv"] < 0


@pytest.mark.parametrize("args", [
    ["snm", HOLD],  # no curve named
    ["snm", HOLD, "--hold", "1,3"],  # only two vectors
    ["snm", HOLD, "--hold", "1"],
    ["snm", HOLD, "--hold", "v(q),v(qb)"],  # names, but the file has none
    ["snm", HOLD, "--single-scale", "--hold", "1,2"],  # columns are not x y1 y2 ...
    ["snm", os.path.join(CASES, "nokit.txt"), "--hold", "1,2"],
    # The first figure is good, the second's file is missing: neither is printed.
    ["snm", HOLD, "--hold", "1,2", "--read", os.path.join(CASES, "nokit.txt") + ":1,2"],
])
def test_snm_errors_print_no_figure(args, capsys):
    assert main(args) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("una: error: ")


def test_unknown_command(capsys):
    assert main(["nokit"]) == 2
    assert "unknown command" in capsys.readouterr().err
    assert main([]) == 2


def test_pattern_stim(tmp_path, capsys):
    assert main(["pattern-stim", str(tmp_path / "p")]) == 0
    names = sorted(os.listdir(tmp_path / "p"))
    assert names == ["pattern_ic.sp", "pattern_meas.sp", "pattern_stim.sp"]
    meas = (tmp_path / "p" / "pattern_meas.sp").read_text()
    assert "val={0.5*vdd}" in meas and "xdut.xcol3.q5" in meas and "ivdd_avg" in meas
    assert "{vdd}" in (tmp_path / "p" / "pattern_ic.sp").read_text()
    assert main(["pattern-stim", str(tmp_path / "q"), "--probe", "xdut.xc{bit}.{node}w{word}"]) == 0
    assert "xdut.xc3.qw5" in (tmp_path / "q" / "pattern_meas.sp").read_text()
    capsys.readouterr()
    assert main(["pattern-stim", str(tmp_path / "r"), "--probe", "x{bit}"]) == 2
    assert "una: error:" in capsys.readouterr().err


def test_module_entry_point_exit_code():
    """python3 -m una: exit 2 and 'una: error:' on stderr, nothing on stdout."""
    p = subprocess.run([sys.executable, "-m", "una", "snm", HOLD, "--hold", "1,9"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and p.stdout == ""
    assert p.stderr.startswith("una: error: ")
    p = subprocess.run([sys.executable, "-m", "una", "snm", HOLD, "--hold", "1,2"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.startswith("hold_snm_mv = ")


def test_every_command_that_signoff_calls_is_in_the_table():
    text = open(os.path.join(ROOT, "signoff", "una_sram.toml")).read()
    called = re.findall(r'(?m)^(?:command|post) = "python3 -m una ([\w-]+)', text)
    assert called and set(called) <= set(COMMANDS)

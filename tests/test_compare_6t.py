"""The comparison with a standard 6T cell: the post script of benches/compare_6t.sp (una.compare_6t)
on a recorded run (tests/cases/compare6t_fs_*: fs 70 C 0.45 V, where the plain 6T write fails), and
the reference cell's sizes."""

import re
import shutil
from pathlib import Path

import pytest

from una import compare_6t
from una.errors import UnaError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FILES = ("run.log", "hold_6t.dat", "hold_una.dat", "read_6t.dat", "read_una.dat")


@pytest.fixture
def point(monkeypatch):
    for name, value in (("CORNER", "fs"), ("PROCESS", "fs"), ("VDD", "0.45"), ("TEMP", "70"), ("SEED", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def figures(out):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in out.splitlines())}


def _case_with(tmp_path, edit=lambda t: t):
    """The recorded run's folder (tests/cases/compare6t_fs_*), its run.log passed through EDIT."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name in FILES:
        shutil.copy(CASES / f"compare6t_fs_{name}", folder / name)
    log = folder / "run.log"
    log.write_text(edit(log.read_text()))
    return folder


def test_post_prints_the_four_snm_figures(point, tmp_path, capsys):
    assert compare_6t.cmd_compare_6t([str(_case_with(tmp_path))]) == 0
    figs = figures(capsys.readouterr().out)
    assert list(figs) == list(compare_6t.TABLES) + ["read_lobe_q1_6t_mv", "read_lobe_q1_una_mv"]
    assert figs["hold_snm_6t_mv"] == pytest.approx(115.308, abs=0.01)
    assert figs["hold_snm_una_mv"] == pytest.approx(113.834, abs=0.01)
    assert figs["read_snm_6t_mv"] == pytest.approx(111.937, abs=0.01)
    assert figs["read_snm_una_mv"] == pytest.approx(110.758, abs=0.01)
    # the una cell's read leaves its Q = 1 lobe at the hold size; the 6T's read shrinks both lobes
    assert figs["read_lobe_q1_una_mv"] == pytest.approx(115.3, abs=0.1)
    assert figs["read_lobe_q1_6t_mv"] == pytest.approx(figs["read_snm_6t_mv"], abs=0.1)


def test_a_failed_write_must_leave_the_old_state(point, tmp_path, capsys):
    # the plain 6T write printed failed; a cell that ends written anyway voids the run
    folder = _case_with(tmp_path, lambda t: re.sub(r"(?m)^e6_q\s+=.*$", "e6_q = 1e-4", t)
                        .replace("e6_qb               =  2.985441e-04", "e6_qb = 0.45"))
    with pytest.raises(UnaError, match="write_time_6t_ns: end"):
        compare_6t.cmd_compare_6t([str(folder)])
    assert capsys.readouterr().out == ""


def test_a_wrong_start_voids_the_run(point, tmp_path, capsys):
    folder = _case_with(tmp_path, lambda t: re.sub(r"(?m)^s1_qb\s+=.*$", "s1_qb = 0.2", t))
    with pytest.raises(UnaError, match="write_time_una_ns: start"):
        compare_6t.cmd_compare_6t([str(folder)])
    assert capsys.readouterr().out == ""


def test_a_missing_butterfly_table_is_an_error(point, tmp_path):
    folder = _case_with(tmp_path)
    (folder / "read_6t.dat").unlink()
    with pytest.raises(UnaError, match="read_6t.dat"):
        compare_6t.cmd_compare_6t([str(folder)])


def _devices(text, subckt):
    body = re.search(rf"(?ms)^\.subckt {subckt}\b.*?^\.ends", text)[0]
    return sorted(re.findall(r"(?m)^x\w+ .* (sky130_fd_pr__\S+) (w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+)", body))


def test_reference_cell_has_the_una_cell_sizes():
    deck = (ROOT / "benches" / "compare_6t.sp").read_text()
    cell = (ROOT / "spice" / "una_bitcell.spice").read_text()
    ref = _devices(deck, "cmp_ref6t_half")
    una_q = _devices(cell, "una_bitcell_q")
    # the 6T half is una's Q half (PD, PU, AN, AP) without the TG's PMOS AP (the lvt PMOS of W 0.42)
    ap = [d for d in una_q if "pfet" in d[0] and d[1].startswith("w=0.42 ")]
    assert len(ap) == 1 and len(ref) == 3
    assert ref == [d for d in una_q if d not in ap]
    assert not re.search(r"(?im)^\s*\.(lib|temp)\b", deck)

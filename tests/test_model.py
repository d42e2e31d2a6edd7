"""model.py: the effective read current, the DC table's checks, the predecoder bench's line loads and
the parameters of a recorded model run; datasheet.py: the points of a row."""

import os
import shutil

import pytest

from una import datasheet, model
from una.errors import UnaError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_effective_current_constant():
    table = [(0.01 * k, 100e-9) for k in range(61)]
    assert model.effective_current(table, 0.5, 0.3) == pytest.approx(100e-9, rel=1e-9)


def test_effective_current_is_the_harmonic_mean():
    # i(V) = a V: integral of dV / (a V) from vt to vdd is ln(vdd / vt) / a
    a = 1e-6
    table = [(0.001 * k, a * 0.001 * k) for k in range(1, 601)]
    expected = (0.5 - 0.25) / (0.6931471805599453 / a)
    assert model.effective_current(table, 0.5, 0.25) == pytest.approx(expected, rel=1e-4)


def test_effective_current_refuses_a_column_that_does_not_discharge():
    table = [(0.01 * k, 50e-9 - 1e-7 * 0.01 * k) for k in range(61)]  # negative above 0.5 V
    with pytest.raises(UnaError, match="not a discharge"):
        model.effective_current(table, 0.55, 0.3)


def test_effective_current_refuses_a_trip_outside_the_supply():
    table = [(0.01 * k, 1e-7) for k in range(61)]
    with pytest.raises(UnaError, match="trip point"):
        model.effective_current(table, 0.45, 0.45)


def test_recorded_dc_table():
    path = os.path.join(CASES, "model_column_dc_tt0.dat")
    table = model.read_dc_table(model.Path(path), 0.45)
    assert len(table) == 121
    assert table[0][0] == 0.0 and table[-1][0] == pytest.approx(0.6)
    i = model.effective_current(table, 0.45, 0.30)
    assert 20e-9 < i < 50e-9  # tt 0 C 0.45 V: about 31 nA


def test_dc_table_with_a_lost_cell(tmp_path):
    src = os.path.join(CASES, "model_column_dc_tt0.dat")
    lines = open(src).read().splitlines()
    cols = lines[50].split()
    cols[5], cols[7] = cols[7], cols[5]  # Q above QB at one sweep point
    lines[50] = " ".join(cols)
    bad = tmp_path / "model_column_dc.dat"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(UnaError, match="lost its 0"):
        model.read_dc_table(bad, 0.45)


def test_dc_table_with_a_short_line(tmp_path):
    bad = tmp_path / "model_column_dc.dat"
    bad.write_text("0.0 1e-9 0.0 0.0\n")
    with pytest.raises(UnaError, match="columns"):
        model.read_dc_table(bad, 0.45)


def test_line_loads():
    column = {f"c_{n}_{w}_ff": v for n in model.LINES for w, v in (("col", 5.0), ("sch", 2.0))}
    column["c_gen_sch_ff"] = 6.0  # a schematic load above the extracted one adds nothing
    loads = model.line_loads(column)
    assert loads["c_wl_x"] == pytest.approx(3e-15)
    assert loads["c_gen_x"] == 0.0
    assert loads["c_wl_row"] == pytest.approx(80e-15)
    assert set(loads) == {f"c_{n}_x" for n in model.LINES} | {"c_wl_row", "c_wln_row"}


def test_model_params_of_a_recorded_run(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "model_command_tt0.log"), tmp_path / "command.log")
    assert model.cmd_model_params([str(tmp_path)]) == 0
    out = capsys.readouterr().out.split()
    names = [word.split("=")[0] for word in out]
    assert names == list(model.PARAM_NAMES)
    assert dict(word.split("=") for word in out)["VDD_V"] == "0.45"


def test_model_params_of_a_failed_run(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 0\nuna: error: access bench at ss: 64 reads or writes did not happen\n")
    with pytest.raises(UnaError):
        model.cmd_model_params([str(tmp_path)])


def test_datasheet_points():
    rows = {r["name"]: r for r in datasheet.rows()}
    assert len(datasheet.points(rows["model_read_access"])) == 20
    assert datasheet.points(rows["read_access"]) == [("ss", 0.45, 0)]
    assert datasheet.folder_name("tt", 0.5, 27) == "tt_temp_27_vdd_0.5"
    assert datasheet.folder_name("tt", None, None) == "tt"
    assert datasheet.where_text("tt", None, None) == "tt 0.5 V 27 C"

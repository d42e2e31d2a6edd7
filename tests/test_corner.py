"""corner.py: the point from signoff's environment, and the run paths."""

import pytest

from una.corner import Paths, Point
from una.errors import UnaError

ENV = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.45",
       "SIGNOFF_TEMP": "0", "SIGNOFF_SEED": ""}


def test_point_from_env():
    p = Point.from_env(ENV)
    assert p == Point("ss_cold", "ss", 0.45, 0.0, None)
    assert not p.mismatch


def test_point_with_seed():
    p = Point.from_env({**ENV, "SIGNOFF_SEED": "17", "SIGNOFF_TEMP": "-0.5e1"})
    assert p.seed == 17 and p.temp == -5.0 and p.mismatch


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_process(process):
    assert Point.from_env({**ENV, "SIGNOFF_PROCESS": process}).process == process


@pytest.mark.parametrize("name", sorted(ENV))
def test_missing_variable(name):
    env = dict(ENV)
    del env[name]
    with pytest.raises(UnaError, match=name):
        Point.from_env(env)


@pytest.mark.parametrize("name,value", [
    ("SIGNOFF_PROCESS", "nokit"),
    ("SIGNOFF_PROCESS", "TT"),
    ("SIGNOFF_PROCESS", ""),
    ("SIGNOFF_CORNER", ""),
    ("SIGNOFF_CORNER", "   "),
    ("SIGNOFF_VDD", "0.45V"),
    ("SIGNOFF_VDD", "nan"),
    ("SIGNOFF_VDD", "-0.45"),
    ("SIGNOFF_VDD", ""),
    ("SIGNOFF_TEMP", "hot"),
    ("SIGNOFF_TEMP", "inf"),
    ("SIGNOFF_SEED", "x1"),
    ("SIGNOFF_SEED", "1.5"),
    ("SIGNOFF_SEED", "-3"),
])
def test_bad_value_names_variable_and_value(name, value):
    with pytest.raises(UnaError) as e:
        Point.from_env({**ENV, name: value})
    assert name in str(e.value)
    if value.strip():
        assert value.strip() in str(e.value)


def test_paths(tmp_path):
    (tmp_path / "h.spice").write_text(".temp 27\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice")}
    p = Paths.from_env(env)
    assert p.folder == str(tmp_path) and p.header.endswith("h.spice")
    with pytest.raises(UnaError, match="SIGNOFF_NETLIST"):
        Paths.from_env({**env, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    with pytest.raises(UnaError, match="SIGNOFF_DIR"):
        Paths.from_env({k: v for k, v in env.items() if k != "SIGNOFF_DIR"})

"""The sign-off point that a command bench runs at, read from signoff's environment.

signoff starts a command bench with SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_SEED (empty: no mismatch), and SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST. A variable that is missing or holds a bad value is an error that
names the variable and the value: a bench never guesses its point.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from typing import Mapping, Optional

from .errors import UnaError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def _get(env: Mapping[str, str], name: str) -> str:
    if name not in env:
        raise UnaError(f"environment variable {name} is not set")
    return env[name]


def _number(env: Mapping[str, str], name: str) -> float:
    text = _get(env, name)
    try:
        value = float(text)
    except ValueError:
        raise UnaError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise UnaError(f"{name}={text!r} is not a finite number")
    return value


@dataclass(frozen=True)
class Point:
    """One point of a sign-off row: a named corner of a process at vdd (V) and temp (C).

    seed is the mismatch seed (an int), or None for a run without mismatch.
    """

    corner: str
    process: str
    vdd: float
    temp: float
    seed: Optional[int] = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner.strip() or any(
            c.isspace() for c in self.corner
        ):
            raise UnaError(f"SIGNOFF_CORNER={self.corner!r} is not a corner name")
        if self.process not in PROCESSES:
            raise UnaError(
                f"SIGNOFF_PROCESS={self.process!r} is not one of {' '.join(PROCESSES)}"
            )
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise UnaError(f"SIGNOFF_VDD={self.vdd!r} is not a positive supply")
        if not math.isfinite(self.temp):
            raise UnaError(f"SIGNOFF_TEMP={self.temp!r} is not a temperature")
        if self.seed is not None and (not isinstance(self.seed, int) or self.seed < 0):
            raise UnaError(f"SIGNOFF_SEED={self.seed!r} is not a seed")

    @classmethod
    def from_env(cls, env: Optional[Mapping[str, str]] = None) -> "Point":
        """Read the point from signoff's variables (os.environ by default).

        All five must be set; SIGNOFF_SEED may be empty (no mismatch) or a
        non-negative integer.
        """
        env = os.environ if env is None else env
        corner = _get(env, "SIGNOFF_CORNER").strip()
        process = _get(env, "SIGNOFF_PROCESS").strip()
        vdd = _number(env, "SIGNOFF_VDD")
        temp = _number(env, "SIGNOFF_TEMP")
        seed_text = _get(env, "SIGNOFF_SEED").strip()
        seed: Optional[int]
        if seed_text == "":
            seed = None
        else:
            try:
                seed = int(seed_text)
            except ValueError:
                raise UnaError(f"SIGNOFF_SEED={seed_text!r} is not an integer seed") from None
            if seed < 0:
                raise UnaError(f"SIGNOFF_SEED={seed_text!r} is not a non-negative seed")
        if not corner:
            raise UnaError(f"SIGNOFF_CORNER={corner!r} is empty")
        return cls(corner=corner, process=process, vdd=vdd, temp=temp, seed=seed)

    @property
    def mismatch(self) -> bool:
        """True when the run draws mismatch (a seed is set)."""
        return self.seed is not None


@dataclass(frozen=True)
class Paths:
    """Where a command bench works (folder) and the two files signoff gives it."""

    folder: str
    header: str
    netlist: str

    @classmethod
    def from_env(cls, env: Optional[Mapping[str, str]] = None) -> "Paths":
        """SIGNOFF_DIR (a folder), SIGNOFF_HEADER and SIGNOFF_NETLIST (files); all must exist."""
        env = os.environ if env is None else env
        folder = _get(env, "SIGNOFF_DIR")
        header = _get(env, "SIGNOFF_HEADER")
        netlist = _get(env, "SIGNOFF_NETLIST")
        if not os.path.isdir(folder):
            raise UnaError(f"SIGNOFF_DIR={folder!r} is not a folder")
        for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not os.path.isfile(path):
                raise UnaError(f"{name}={path!r} is not a file")
        return cls(folder=os.path.abspath(folder), header=os.path.abspath(header),
                   netlist=os.path.abspath(netlist))

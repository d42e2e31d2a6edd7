"""ngspice decks for command benches: header, composition, running and parsing.

A command bench gets from signoff a header (model .lib/.include lines, ``.option
seed=N``, ``.temp T``, ``.param vdd=V``) and a netlist of the leaf subcircuits. It
composes its own decks from them, runs ngspice in batch mode and reads the figures
that the deck prints as ``name = number``.

The parse rules live in one place, ``parse_log``; they are tested on recorded logs
in tests/cases/. What ngspice 45 prints, and what the rules make of it:

- ``name = 1.234e-06`` or ``name = 1.2e-3 targ= ... trig= ...`` (also ``from= to=``,
  ``at=``): a figure. Names are case-insensitive (kept in lower case).
- ``Error: measure  NAME  find(AT) : out of interval``: the measure NAME found
  nothing (it is listed in ``failed``); so is ``name = failed``. The echo of the
  measure's line that follows (``.meas tran ... failed!``) is part of that report.
- Any other error line (see ERROR_PATTERNS), ``doAnalyses: ...`` (an aborted
  analysis), ``IC on non-existent node`` (ngspice only warns, and the cell would
  start unset), a non-zero exit, a time-out or a missing ngspice: UnaError.
- ngspice's echo of the title (``Circuit: ...``, ``Reset re-loads circuit ...``)
  and its ``Stack = N bytes.`` statistic are neither errors nor figures.
- ``name = VALUE`` where VALUE is no finite number and not ``failed`` (for example
  an ``echo`` of an empty variable, or ``nan``): UnaError. A line counts as such a
  figure line when it is one word, ``=``, a value and optional ``key= value`` pairs.

A name printed more than once (a trim search prints a level per code) keeps its
last value; ``Result.entries`` keeps every line in order.

Trap seen with ngspice 45 in batch mode: a deck with an analysis line (``.tran``)
and ``run`` in its control block simulates twice (the run, then the batch run at the
end). Put the analysis in the control block only, or leave ``run`` out.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from typing import Dict, Iterable, List, Optional, Sequence, Tuple

from .errors import UnaError

# Lines that void a run. Matched on each line of the log (after \r is split).
ERROR_PATTERNS: Tuple[Tuple[str, "re.Pattern[str]"], ...] = tuple(
    (label, re.compile(rx))
    for label, rx in (
        ("error", r"\bError\b"),
        ("error", r"\bERROR\b"),
        ("error", r"error:"),
        ("timestep too small", r"Timestep too small"),
        ("aborted", r"simulation\(s\) aborted"),
        ("no such vector", r"no such vector"),
        ("unable to open", r"Unable to open"),
        ("no model bin", r"could not find a valid modelname"),
        ("subcircuit call", r"Too (?:few|many) parameters for subcircuit"),
        ("undefined parameter", r"Undefined parameter"),
        ("analysis failed", r"doAnalyses:"),
        ("initial condition ignored", r"IC on non-existent node"),
        ("fatal", r"fatal error"),
    )
)

# A measure that found nothing: ngspice 45 prints this, then echoes the .meas line.
_MEAS_FAILED = re.compile(
    r"^\s*Error:\s*measure\s+(?P<name>[A-Za-z_][\w.]*)\s+.*:\s*out of interval\s*$"
)
_MEAS_ECHO_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+\S+.*\bfailed!\s*$", re.I)
# ngspice's echo of the deck's title (free text: never an error nor a figure).
_TITLE_ECHO = re.compile(r"^\s*(?:Circuit:|Reset re-loads circuit)\s")
# ngspice's own report lines of the one-word '=' form (its memory statistics).
_NGSPICE_REPORT = re.compile(r"^\s*Stack\s*=\s*\d+\s+bytes\.?\s*$")
# One word, '=', then the rest of the line.
_FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_][\w.]*)\s*=(?P<rest>.*)$")
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
# What may follow the value: key= value pairs as ngspice's measures print them.
_TRAILER = re.compile(r"^(?:\s+[A-Za-z_]\w*=\s*\S+)*\s*$")


@dataclass
class Result:
    """The figures of one ngspice run.

    values: name -> number (last printed value); failed: names whose (last) measure
    found nothing; log: the whole log text; entries: every figure line in order as
    (name, value or None for failed).
    """

    values: Dict[str, float]
    failed: List[str]
    log: str
    entries: List[Tuple[str, Optional[float]]] = field(default_factory=list)

    def get(self, name: str) -> float:
        """The figure NAME; UnaError 'measure NAME found nothing' if it failed or is absent."""
        key = name.lower()
        if key in self.values and key not in self.failed:
            return self.values[key]
        raise UnaError(f"measure {name} found nothing")

    def require(self, names: Iterable[str]) -> Dict[str, float]:
        """Every figure of NAMES (lower-case keys); UnaError at the first one missing."""
        return {n.lower(): self.get(n) for n in names}


def parse_log(text: str) -> Result:
    """Parse an ngspice batch log into a Result, raising UnaError on any error line.

    These are the only parse rules of the package (see the module's docstring).
    """
    values: Dict[str, float] = {}
    failed: Dict[str, None] = {}
    entries: List[Tuple[str, Optional[float]]] = []

    def set_failed(name: str) -> None:
        key = name.lower()
        values.pop(key, None)
        failed[key] = None
        entries.append((key, None))

    for lineno, line in enumerate(re.split(r"\r\n|\r|\n", text), start=1):
        if not line.strip():
            continue
        m = _MEAS_FAILED.match(line)
        if m:
            set_failed(m.group("name"))
            continue
        if _MEAS_ECHO_FAILED.match(line) or _TITLE_ECHO.match(line):
            continue
        for label, rx in ERROR_PATTERNS:
            if rx.search(line):
                raise UnaError(f"ngspice {label} (log line {lineno}): {line.strip()}")
        if _NGSPICE_REPORT.match(line):
            continue
        m = _FIGURE.match(line)
        if not m:
            continue
        name = m.group("name").lower()
        rest = m.group("rest").strip()
        token, _, trailer = rest.partition(" ")
        if token.lower() == "failed" and not trailer.strip():
            set_failed(name)
            continue
        if not _NUMBER.match(token):
            raise UnaError(
                f"figure {name} has no number (log line {lineno}): {line.strip()}"
            )
        if trailer and not _TRAILER.match(" " + trailer):
            raise UnaError(
                f"figure {name} has an unreadable tail (log line {lineno}): {line.strip()}"
            )
        value = float(token)
        if not math.isfinite(value):  # pragma: no cover - _NUMBER admits finite text only
            raise UnaError(f"figure {name} is not finite (log line {lineno})")
        values[name] = value
        failed.pop(name, None)
        entries.append((name, value))
    return Result(values=values, failed=list(failed), log=text, entries=entries)


def read_header(path: str) -> str:
    """The text of signoff's header file (UnaError if it cannot be read or is empty)."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise UnaError(f"cannot read header {path!r}: {e.strerror}") from None
    if not text.strip():
        raise UnaError(f"header {path!r} is empty")
    return text


_TEMP_LINE = re.compile(r"^[ \t]*\.temp\b[^\n]*$", re.I | re.M)
_VDD_PARAM = re.compile(r"^([ \t]*\.param\b[^\n]*?\bvdd[ \t]*=[ \t]*)(\S+)", re.I | re.M)


def _fmt(x: float) -> str:
    return f"{x:.9g}"


def retarget(header: str, vdd: Optional[float] = None, temp: Optional[float] = None) -> str:
    """The header with its ``.temp`` line(s) and the ``vdd=`` of its ``.param`` line(s) replaced.

    Both lines must be present (UnaError otherwise), whichever is replaced: a header
    without them is not signoff's. None keeps a value as it is.
    """
    if not _TEMP_LINE.search(header):
        raise UnaError("header has no .temp line")
    if not _VDD_PARAM.search(header):
        raise UnaError("header has no '.param vdd=' line")
    for name, x in (("vdd", vdd), ("temp", temp)):
        if x is not None and not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise UnaError(f"retarget: {name}={x!r} is not a number")
    out = header
    if temp is not None:
        out = _TEMP_LINE.sub(f".temp {_fmt(temp)}", out)
    if vdd is not None:
        out = _VDD_PARAM.sub(lambda m: m.group(1) + _fmt(vdd), out)
    return out


def compose(header: str, netlist_path: str, includes: Sequence[str], body: str,
            title: str) -> str:
    """A deck: title line, header, ``.include`` of the netlist and of each include, body, ``.end``.

    Paths are written as given (make them absolute if the deck runs elsewhere). The
    body must not hold its own ``.end``.
    """
    if not title.strip() or "\n" in title or "\r" in title:
        raise UnaError(f"deck title {title!r} is not one line")
    if re.search(r"^[ \t]*\.end[ \t]*$", body, re.I | re.M):
        raise UnaError("deck body holds its own .end")
    for path in [netlist_path, *includes]:
        if '"' in path or "\n" in path:
            raise UnaError(f"cannot include path {path!r}")
    parts = [title.strip(), header.rstrip("\n"), f'.include "{netlist_path}"']
    parts += [f'.include "{p}"' for p in includes]
    parts += [body.rstrip("\n"), ".end", ""]
    return "\n".join(parts)


_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.\-]*$")


def run(deck_text: str, folder: str, name: str, minutes: float = 10.0,
        ngspice: str = "ngspice") -> Result:
    """Write FOLDER/NAME.sp, run ``ngspice -b NAME.sp`` in FOLDER, parse FOLDER/NAME.log.

    stdout and stderr go to NAME.log. minutes is a guard against a hung run, not a
    search limit. UnaError on: ngspice missing, a non-zero exit, the time-out, and
    every error that parse_log finds.
    """
    if not _NAME.match(name):
        raise UnaError(f"run name {name!r} is not a plain file name")
    if not (minutes > 0):
        raise UnaError(f"run time-out {minutes!r} min is not positive")
    exe = shutil.which(ngspice)
    if exe is None:
        raise UnaError(f"ngspice not found ({ngspice!r} is not on PATH)")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w", encoding="utf-8") as f:
        f.write(deck_text)
    with open(log, "wb") as out:
        try:
            proc = subprocess.run([exe, "-b", name + ".sp"], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=minutes * 60.0)
        except subprocess.TimeoutExpired:
            raise UnaError(f"ngspice run {name} timed out after {minutes:g} min") from None
    with open(log, encoding="utf-8", errors="replace") as f:
        text = f.read()
    if proc.returncode != 0:
        first = next((ln.strip() for ln in re.split(r"\r\n|\r|\n", text)
                      if any(rx.search(ln) for _, rx in ERROR_PATTERNS)), "no error line")
        raise UnaError(f"ngspice run {name} exited with {proc.returncode}: {first}")
    return parse_log(text)

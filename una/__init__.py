"""una: measurement, checking and trim code of the una-sram macro.

Modules:
  errors   UnaError, the one error of the package
  corner   Point: the sign-off point (corner, process, vdd, temp, seed) from the environment
  spice    headers, deck composition, running ngspice and parsing its figures
  snm      static noise margin from butterfly curves
  pattern  the pattern bench: stimulus, .ic, measures and the checker
  trim     the hd_bias trim code: pick, steps, search

Command line: ``python3 -m una COMMAND ...`` (see una/__main__.py).
"""

from .errors import UnaError

__all__ = ["UnaError"]

"""una: measurement, checking and trim code of the una-sram macro.

Modules:
  errors   UnaError, the one error of the package
  corner   Point: the sign-off point (corner, process, vdd, temp, seed) from the environment
  spice    headers, deck composition, running ngspice and parsing its figures
  snm      static noise margin from butterfly curves
  pattern  the whole-macro cycles as deck text (stimulus, .ic, measures) and the checker
  trim     the hd_bias trim code: pick, steps, search
  bench_*  one command bench a module (bench_common: deck assembly, trim search call, figures)
  model    the model bench: block simulations, the real-number model in Icarus, the access bench
  datasheet, plot_datasheet, compare_6t   the datasheet's tables and plots, the 6T comparison
  bench_common  what the command benches share: running a bench deck, the trim search, figures,
                the includes of every whole-macro deck
  bench_pattern, bench_march, bench_access, bench_trim, bench_assist, bench_butterfly,
  bench_standby, bench_column  one bench each: its cases, the generated files of its deck, its command
  decks        `make decks`: every generated bench file
  sigma_check  mean - k sigma of a sampled row from signoff's values.csv
  plot         the butterfly figure

Command line: ``python3 -m una COMMAND ...`` (see una/__main__.py).
"""

from .errors import UnaError

__all__ = ["UnaError"]

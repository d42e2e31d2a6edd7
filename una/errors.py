"""The one error type of una.

Every failure that must stop a bench (bad environment, a failed ngspice run, a
measure that found nothing, a curve that cannot be judged) raises UnaError. The
command line prints ``una: error: MESSAGE`` on stderr and exits 2, and prints no
figure after it.
"""


class UnaError(Exception):
    """A bench or a computation that cannot give a trustworthy figure."""

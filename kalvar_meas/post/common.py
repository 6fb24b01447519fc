"""Shared steps of the post scripts."""

import os
import sys

from kalvar_meas import MeasurementError
from kalvar_meas.waves import read_table, run_dir


def table(name):
    """Read a table that the deck wrote into the run folder."""
    return read_table(os.path.join(run_dir(), name))


def supply(name, default):
    """A corner value that signoff passes in the environment."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def run(main, bench):
    """Run a post script; a measurement that cannot be made exits non-zero."""
    try:
        main()
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

# ==============================================================================
# report.py    Run folder, figure printing and error exit
# ==============================================================================

import math
import numbers
import os
import sys
from pathlib import Path

from measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def print_figures(figures):
    if not figures:
        raise MeasureError("no figures to print")
    checked = {}
    for name, value in figures.items():
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value!r}")
        checked[name] = float(value)

    # Nothing is printed until every figure has passed
    for name, number in checked.items():
        print(f"{name} = {number:.6g}")


def main(measurement):
    try:
        print_figures(measurement(run_folder()))
    except (MeasureError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)

"""Figure printing for bench post-processing"""

import os
import sys

from measure.rf import MeasureError
from measure.wrdata import WrdataError


def report(name, compute):
    """Print compute(folder)'s figures as "name = number"; return the exit status.

    The folder is $SIGNOFF_DIR (else the current one).  Any failure to read or measure
    prints one ERROR line and returns 1, so the run is void and no figure is printed.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"{name}: reading {folder}", file=sys.stderr)
    try:
        values = compute(folder)
    except (MeasureError, WrdataError, OSError) as error:
        print(f"ERROR: {name}: {error}")
        return 1
    for figure, value in values.items():
        print(f"{figure} = {float(value):.6g}")
    return 0

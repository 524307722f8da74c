"""Nitrel gain over supply"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.rf import MeasureError, at_frequency, db20, mixed_mode_3port, s_from_columns
from measure.wrdata import WrdataError, read_wrdata

F0 = 4.5e9
SUPPLIES = ("1.71", "1.80", "1.89")
NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"post_supply: reading {folder}", file=sys.stderr)
    values = {}
    try:
        for supply in SUPPLIES:
            data = read_wrdata(os.path.join(folder, f"supply_{supply}.dat"), NAMES)
            s2 = mixed_mode_3port(s_from_columns(data))
            label = "gain_" + supply.replace(".", "v") + "_db"
            values[label] = db20(at_frequency(data.scale, s2[:, 1, 0], F0))
    except (MeasureError, WrdataError, OSError) as error:
        print(f"ERROR: post_supply: {error}")
        return 1
    gains = list(values.values())
    values["dgain_db"] = max(gains) - min(gains)
    for name, value in values.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

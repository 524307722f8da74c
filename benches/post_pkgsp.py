"""Nitrel S-parameter figures on the package"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from post_sp import all_figures
from measure.report import report


def package_figures(folder):
    values = all_figures(folder)
    values["kmin"] = min(values["kmin_hi"], values["kmin_lo"])
    values["mumin"] = min(values["mumin_hi"], values["mumin_lo"])
    return values


if __name__ == "__main__":
    sys.exit(report("post_pkgsp", package_figures))

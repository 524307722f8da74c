# Configuration of the plot script's test run

include = "tests/cases/plots/limits.toml"

[library]
cells = ["nitrel_inp", "nitrel_out"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "nitrel_out"
layout = "build/layout/nitrel_out.gds"
parasitics = "c"

[[spec]]
name = "pkg_quiet_1n0"
figure = "pkg.env_ratio_1n0"
max = 0.5
about = "envelope ratio after a ground kick, 1 nH bonds"

# rows that the small-signal and current figures read

[[spec]]
name = "s11_lo"
figure = "sp.s11_lo_db"
stretch = true
unit = "dB"
about = "input reflection at 4.5 GHz, low range"

[[spec]]
name = "s22_hi"
figure = "sp.s22_hi_db"
stretch = true
unit = "dB"
about = "output reflection at 4.5 GHz, high range"

[[spec]]
name = "s22_lo"
figure = "sp.s22_lo_db"
stretch = true
unit = "dB"
about = "output reflection at 4.5 GHz, low range"

[[spec]]
name = "rev_hi"
figure = "sp.rev_hi_db"
stretch = true
unit = "dB"
about = "reverse isolation at 4.5 GHz, high range"

[[spec]]
name = "rev_lo"
figure = "sp.rev_lo_db"
stretch = true
unit = "dB"
about = "reverse isolation at 4.5 GHz, low range"

[[spec]]
name = "gd_hi"
figure = "sp.gd_hi_ns"
stretch = true
unit = "ns"
about = "group delay at 4.5 GHz, high range"

[[spec]]
name = "gd_min_hi"
figure = "sp.gd_min_hi_ns"
stretch = true
unit = "ns"
about = "least group delay over channel 3, high range"

[[spec]]
name = "gd_max_hi"
figure = "sp.gd_max_hi_ns"
stretch = true
unit = "ns"
about = "greatest group delay over channel 3, high range"

[[spec]]
name = "idd_hi"
figure = "idd.idd_hi_ma"
max = 48
unit = "mA"
corners = ["tt"]
reason = "bounded at the typical corner only"
about = "high-range supply current"

[[spec]]
name = "idd_hi_mismatch"
figure = "idd.idd_hi_ma"
max = 48
unit = "mA"
samples = 10
statistic = "3sigma"
corners = ["tt"]
reason = "sampled at the typical corner"
about = "high-range supply current over mismatch, mean + 3 sigma"

[[spec]]
name = "idd_hi_corners"
figure = "idd.idd_hi_ma"
stretch = true
unit = "mA"
about = "high-range supply current at every corner"

[[spec]]
name = "idd_lo_corners"
figure = "idd.idd_lo_ma"
stretch = true
unit = "mA"
about = "low-range supply current at every corner"

# the code that bench silicon's search picks, which the trim's table reads

[[spec]]
name = "silicon_trim_code"
figure = "silicon.trim_code"
stretch = true
cell = "nitrel_out"
about = "trim code picked on the silicon-corrected core (printed)"

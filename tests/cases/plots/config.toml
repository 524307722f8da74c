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

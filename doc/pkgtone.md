# Nitrel: gain lost to rfgnd's bond

Written by `make pkgtone` (package/nitrel_pkgtone.toml) on 2026-12-25 22:23 UTC, commit 62b3773; outside CI. The figure is printed only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tone gain lost when rfgnd is put behind its own 1 nH bond, beside vdd (printed) | no limit | 0.39038 | dB | tt | -0.16212 | 1.2232 | measured on the schematic (stretch) |

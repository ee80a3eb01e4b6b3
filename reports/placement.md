<!-- written by isotail place spice/stscl_buf.spice spice/stscl_mux2.spice tests/cases/stscl_dff1.spice tests/cases/stscl_dff4.spice --max-sites 400 --report build/reports/placement.md; edits are overwritten -->

# Placement budget

| cell | devices | width (sites) | width (um) | bound (sites) | width | Metal1 tracks | tracks | solve time (s) |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | 5 | 15 | 7.20 | 15 | proven | 6 | proven | 0.13 |
| stscl_mux2 | 9 | 15 | 7.20 | 15 | proven | 10 | proven | 0.28 |
| stscl_dff1 | 22 | 29 | 13.92 | 29 | proven | 10 | not proven | 12.26 |
| stscl_dff4 | 69 | 239 | 114.72 | 239 | proven | 32 | not proven: the track solve stopped with UNKNOWN, so the figure is the density of the width solution | 11.54 |

Both flip-flops are one template high, so stscl_dff4 over four stscl_dff1 is the ratio of their widths, 2.060.

<!-- written by isotail place spice/stscl_buf.spice tests/cases/stscl_dff1.spice tests/cases/stscl_dff4.spice --max-sites 400 --report build/reports/placement.md; edits are overwritten -->

# Placement budget

| cell | devices | width (sites) | width (um) | bound (sites) | width | Metal1 tracks | tracks | solve time (s) |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | 5 | 15 | 7.20 | 15 | proven | 6 | proven | 0.28 |
| stscl_dff1 | 22 | 28 | 13.44 | 28 | proven | 12 | not proven | 22.65 |
| stscl_dff4 | 69 | 239 | 114.72 | 239 | proven | 28 | not proven: the track solve stopped with UNKNOWN, so the figure is the density of the width solution | 15.22 |

Both flip-flops are one template high, so stscl_dff4 over four stscl_dff1 is the ratio of their widths, 2.134.

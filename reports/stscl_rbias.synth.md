# stscl_rbias synthesis

Written by isotail synth.

| item | value |
|---|---|
| cell | stscl_rbias |
| netlist_path | hdl21 |
| netlist_reason | auto: the Hdl21 venv runs |
| devices | 21 |
| width_sites | 70 |
| width_um | 33.6 |
| width_bound_sites | 70 |
| width_status | proven |
| width_seconds | 0.14 |
| width_deterministic | 0.01 |
| tracks | 5 |
| tracks_fuller_channel | 3 |
| tracks_status | not proven |
| solve_seconds | 13.78 |
| route_attempts | 3 |
| mirrored | none |
| metal1_levels | 17 |
| height_um | 7.56 |

# stscl_buf synthesis

Written by isotail synth.

| item | value |
|---|---|
| cell | stscl_buf |
| netlist_path | hdl21 |
| netlist_reason | auto: the Hdl21 venv runs |
| devices | 5 |
| width_sites | 15 |
| width_um | 7.2 |
| width_bound_sites | 15 |
| width_status | proven |
| width_seconds | 0.01 |
| width_deterministic | 0.0 |
| tracks | 6 |
| tracks_fuller_channel | 5 |
| tracks_status | proven |
| solve_seconds | 0.18 |
| route_attempts | 2 |
| mirrored | none |
| balance_extractions | 7 |
| balance_A | balanced: A 1.359 fF, A_N 1.357 fF (drawn 1.311 and 0.740 fF), 6.47 um of GatPoly on A_N, 0.48 um of Metal1 on A_N added |
| balance_Y | balanced: Y 1.658 fF, Y_N 1.646 fF (drawn 1.363 and 1.674 fF), 2.32 um of GatPoly on Y added |
| metal1_levels | 11 |
| height_um | 7.56 |

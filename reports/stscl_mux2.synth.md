# stscl_mux2 synthesis

Written by isotail synth.

| item | value |
|---|---|
| cell | stscl_mux2 |
| netlist_path | hdl21 |
| netlist_reason | auto: the Hdl21 venv runs |
| devices | 9 |
| width_sites | 16 |
| width_um | 7.68 |
| width_bound_sites | 16 |
| width_status | proven |
| width_seconds | 0.01 |
| width_deterministic | 0.0 |
| tracks | 10 |
| tracks_fuller_channel | 5 |
| tracks_status | proven |
| solve_seconds | 0.46 |
| least_width_sites | 15 |
| least_width_bound_sites | 15 |
| least_width_status | proven |
| widened | 15 sites: the drawing breaks its own checks: Metal1 of T narrower than 160 nm at 6230,6120 |
| route_attempts | 9 |
| mirrored | none |
| outputs_past_strips | yes: routing failed: Y: no route from Y contact at 2.04 to Y contact at 3.06 |
| balance_extractions | 20 |
| balance_A0 | balanced: A0 1.420 fF, A0_N 1.430 fF (drawn 0.745 and 1.323 fF), 2.22 um of GatPoly on A0, 3.40 um of Metal1 on A0 added |
| balance_A1 | NOT balanced: A1 0.630 fF, A1_N 0.642 fF (drawn 0.546 and 0.621 fF), 1.66 um of GatPoly on A1 added |
| balance_S | balanced: S 1.015 fF, S_N 1.010 fF (drawn 1.014 and 0.948 fF), 0.31 um of Metal1 on S_N added |
| balance_Y | balanced: Y 2.882 fF, Y_N 2.886 fF (drawn 2.622 and 2.813 fF), 3.17 um of Metal1 on Y added |
| metal1_levels | 15 |
| height_um | 7.56 |

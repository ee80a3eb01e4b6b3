<!-- written by make block; edits are overwritten -->

# Routed block stscl_ring

| item | value |
|---|---|
| core area | 9434.9 um2 |
| utilisation (cells without fill) | 2.80 % |
| detailed-route violations after the last of 4 iterations | 0 |
| cell pins without an access point | 0 of 34 |
| VBN wire length | 38.6 um |
| VBP wire length | 43.0 um |
| OpenROAD CPU time | 0.58 min (0.33 min wall) |

| master | instances |
|---|---|
| sg13g2_buf_1 | 1 |
| sg13g2_fill_1 | 3 |
| sg13g2_fill_2 | 2520 |
| sg13g2_inv_1 | 1 |
| stscl_buf | 5 |

## Ring oscillation at the typical corner

Made by `block/ring_sim.sh`: ngspice on the schematic netlist of the 5 `stscl_buf` stages of the block, tt at 25 C, with VBN and VBP from ideal sources.

| figure | value |
|---|---|
| period | 4.038 us |
| stage delay, u0 to u1 | 0.4038 us |
| 2 N stage delays (N = 5) | 4.038 us, 1.000 of the period |
| single-ended swing | 0.276 V |
| slope of the differential output at its crossing | 0.476 V/us |

By hand, RL = VSW / ISS = 0.3 V / 1 nA = 300 MOhm. At the crossing the pair is balanced and an output moves with about ISS / 2 of net current, so CL = 0.5 nA / 0.238 V/us = 2.1 fF and ln2 RL CL = 0.437 us, 1.08 of the simulated stage delay.

<!-- written by make block; edits are overwritten -->

# Routed block stscl_ring

| item | value |
|---|---|
| core area | 9434.9 um2 |
| utilisation (cells without fill) | 6.72 % |
| detailed-route violations after the last of 2 iterations | 0 |
| cell pins without an access point | 0 of 38 |
| VBN wire length | 70.9 um |
| VBP wire length | 83.2 um |
| OpenROAD CPU time | 0.25 min (0.25 min wall) |

| master | instances |
|---|---|
| sg13g2_buf_1 | 1 |
| sg13g2_fill_1 | 9 |
| sg13g2_fill_2 | 2447 |
| sg13g2_inv_1 | 1 |
| stscl_buf | 5 |
| stscl_rbias | 1 |

## Ring oscillation at the typical corner

Made by `block/ring_sim.sh`: ngspice on the schematic netlist of the 5 `stscl_buf` stages of the block, tt at 25 C, biased by the schematic of `stscl_rbias` with 1 nA of IREF and VREF 0.3 V below VDD.

| figure | value |
|---|---|
| period | 4.496 us |
| stage delay, u0 to u1 | 0.4496 us |
| 2 N stage delays (N = 5) | 4.496 us, 1.000 of the period |
| single-ended swing | 0.258 V |
| slope of the differential output at its crossing | 0.402 V/us |

By hand, RL = VSW / ISS = 0.3 V / 1 nA = 300 MOhm. At the crossing the pair is balanced and an output moves with about ISS / 2 of net current, so CL = 0.5 nA / 0.2012 V/us = 2.49 fF and ln2 RL CL = 0.517 us, 1.15 of the simulated stage delay.

<!-- written by isotail char (make char) from build/char; edits are overwritten -->

# Datasheet

Each figure comes from the run folder named beside it, under `build/char/CELL/CORNER/`, on the extracted netlist with well capacitance and the replica bias on a supply of its own. The swing is VDD less the low output level of the leakage runs, the supply current is the cell's own at rest, the delay is the mean of the table's four delays at fanout one (the cell's own input capacitance and its fanout-one transition), the maximum rate is the highest toggle rate at which both outputs still swing 90 % with fanout one, and the gain is the differential gain at the switching point.

| cell | corner | swing (mV) | supply current (nA) | delay at fanout one (us) | maximum rate (kHz) | gain | transient runs | all ngspice runs |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | typ | 288.9 (leakage) | 0.952 (leakage) | 2.65 (arcs_A) | 38.7 (rate*) | 3.17 (gain) | 62 | 67 |
| stscl_buf | slow | 292.5 (leakage) | 1.036 (leakage) | 2.51 (arcs_A) | 41.3 (rate*) | 2.69 (gain) | 62 | 67 |

## Symmetry

The input figure compares the capacitance of the two pins of a complementary pair (capacitance_*), and the output figure the delays of the two outputs of a pair at fanout one (arcs_*), on the edge where they differ more. Both are in % of the smaller value, against the limits of the sign-off rows `pin_cap_symmetry` and `delay_symmetry`.

| cell | corner | pins | edge | values | mismatch (%) | limit (%) | met |
|---|---|---|---|---|---|---|---|
| stscl_buf | typ | A / A_N | input | 2.539 / 2.547 fF | 0.3 | 10 | yes |
| stscl_buf | typ | Y / Y_N | rise | 2.952 / 3.066 us | 3.9 | 5 | yes |
| stscl_buf | slow | A / A_N | input | 2.508 / 2.514 fF | 0.2 | 10 | yes |
| stscl_buf | slow | Y / Y_N | rise | 2.894 / 2.988 us | 3.2 | 5 | yes |

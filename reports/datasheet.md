<!-- written by isotail char (make char) from build/char; edits are overwritten -->

# Datasheet

Each figure comes from the run folder named beside it, under `build/char/CELL/CORNER/`, on the extracted netlist with well capacitance and the replica bias on a supply of its own. The swing is VDD less the low output level of the leakage runs, the supply current is the cell's own at rest, the delay is the mean of the table's four delays at fanout one (the cell's own input capacitance and its fanout-one transition), the maximum rate is the highest toggle rate at which both outputs still swing 90 % with fanout one, and the gain is the differential gain at the switching point.

| cell | corner | swing (mV) | supply current (nA) | delay at fanout one (us) | maximum rate (kHz) | gain | transient runs | all ngspice runs |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | typ | 288.9 (leakage) | 0.952 (leakage) | 2.65 (arcs_A) | 38.7 (rate*) | 3.17 (gain) | 62 | 67 |
| stscl_buf | slow | 292.6 (leakage) | 1.036 (leakage) | 2.51 (arcs_A) | 41.3 (rate*) | 2.69 (gain) | 62 | 67 |

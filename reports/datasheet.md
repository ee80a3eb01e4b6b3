<!-- written by isotail char (make char) from build/char; edits are overwritten -->

# Datasheet

Each figure comes from the run folder named beside it, under `build/char/CELL/CORNER/`, on the extracted netlist with well capacitance and the replica bias on a supply of its own. The swing is VDD less the low output level of the leakage runs, the supply current is the cell's own at rest, the delay is the mean of the delays at fanout one (the input capacitance of the cell's first pin and its fanout-one transition) of every output edge from every related pin at its slowest side state, the maximum rate is the highest toggle rate of the first pin at which its outputs still swing 90 % with fanout one, and the gain is the differential gain at the switching point from the first pin.

| cell | corner | swing (mV) | supply current (nA) | delay at fanout one (us) | maximum rate (kHz) | gain | transient runs | all ngspice runs |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | typ | 288.9 (leakage) | 0.952 (leakage) | 2.65 (arcs_*) | 38.7 (rate*) | 3.17 (gain) | 62 | 67 |
| stscl_mux2 | typ | 288.3 (leakage) | 0.949 (leakage) | 3.52 (arcs_*) | 30.9 (rate*) | 3.15 (gain) | 320 | 325 |
| stscl_buf | slow | 292.5 (leakage) | 1.036 (leakage) | 2.51 (arcs_*) | 41.3 (rate*) | 2.69 (gain) | 62 | 67 |
| stscl_mux2 | slow | 291.7 (leakage) | 1.038 (leakage) | 3.49 (arcs_*) | 26.7 (rate*) | 2.64 (gain) | 320 | 325 |

## Against the kit's cells

Each cell is set against the kit's cell of the same function and least drive, by the area and the leakage of the kit's Liberty at the same corner. Our supply power is the cell's own at rest, from the leakage runs, because an STSCL gate draws ISS whether or not it switches.

| cell | corner | kit cell | area (um2) | kit area (um2) | area ratio | supply power (pW) | kit leakage (pW) | power ratio |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | typ | sg13g2_buf_1 | 54.432 | 7.258 | 7.50 | 1142 (leakage) | 110 | 10.36 |
| stscl_mux2 | typ | sg13g2_mux2_1 | 58.061 | 18.144 | 3.20 | 1139 (leakage) | 246 | 4.62 |
| stscl_buf | slow | sg13g2_buf_1 | 54.432 | 7.258 | 7.50 | 1119 (leakage) | 532 | 2.10 |
| stscl_mux2 | slow | sg13g2_mux2_1 | 58.061 | 18.144 | 3.20 | 1121 (leakage) | 1057 | 1.06 |

## Symmetry

The input figure compares the capacitance of the two pins of a complementary pair (capacitance_*), and the output figure the delays of the two outputs of a pair at fanout one (arcs_*), on the edge where they differ more. Both are in % of the smaller value, against the limits of the sign-off rows `pin_cap_symmetry` and `delay_symmetry`.

| cell | corner | pins | arc | edge | values | mismatch (%) | limit (%) | met |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | typ | A / A_N | - | input | 2.539 / 2.547 fF | 0.3 | 10 | yes |
| stscl_buf | typ | Y / Y_N | A | rise | 2.952 / 3.066 us | 3.9 | 5 | yes |
| stscl_mux2 | typ | A0 / A0_N | - | input | 2.601 / 2.613 fF | 0.5 | 10 | yes |
| stscl_mux2 | typ | A1 / A1_N | - | input | 1.814 / 1.826 fF | 0.7 | 10 | yes |
| stscl_mux2 | typ | S / S_N | - | input | 2.072 / 2.051 fF | 1.0 | 10 | yes |
| stscl_mux2 | typ | Y / Y_N | A0 | fall | 2.641 / 2.455 us | 7.6 | 5 | no |
| stscl_mux2 | typ | Y / Y_N | A1 | rise | 3.881 / 3.712 us | 4.6 | 5 | yes |
| stscl_mux2 | typ | Y / Y_N | S when !A0 & A1 | fall | 4.051 / 3.837 us | 5.6 | 5 | no |
| stscl_mux2 | typ | Y / Y_N | S when A0 & !A1 | rise | 4.475 / 4.378 us | 2.2 | 5 | yes |
| stscl_buf | slow | A / A_N | - | input | 2.508 / 2.514 fF | 0.2 | 10 | yes |
| stscl_buf | slow | Y / Y_N | A | rise | 2.894 / 2.988 us | 3.2 | 5 | yes |
| stscl_mux2 | slow | A0 / A0_N | - | input | 2.568 / 2.583 fF | 0.6 | 10 | yes |
| stscl_mux2 | slow | A1 / A1_N | - | input | 1.781 / 1.796 fF | 0.8 | 10 | yes |
| stscl_mux2 | slow | S / S_N | - | input | 2.047 / 2.029 fF | 0.9 | 10 | yes |
| stscl_mux2 | slow | Y / Y_N | A0 | fall | 2.453 / 2.279 us | 7.6 | 5 | no |
| stscl_mux2 | slow | Y / Y_N | A1 | rise | 4.219 / 3.998 us | 5.5 | 5 | no |
| stscl_mux2 | slow | Y / Y_N | S when !A0 & A1 | rise | 4.675 / 4.423 us | 5.7 | 5 | no |
| stscl_mux2 | slow | Y / Y_N | S when A0 & !A1 | rise | 4.500 / 4.474 us | 0.6 | 5 | yes |

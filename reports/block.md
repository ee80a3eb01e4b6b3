<!-- written by make block; edits are overwritten -->

# Routed block stscl_ring

| item | value |
|---|---|
| core area | 9434.9 um2 |
| utilisation (cells without fill) | 6.44 % |
| detailed-route violations after the last of 4 iterations | 0 |
| cell pins without an access point | 0 of 38 |
| VBN wire length | 51.1 um |
| VBP wire length | 75.7 um |
| OpenROAD CPU time | 5.32 min (5.09 min wall) |

| master | instances |
|---|---|
| sg13g2_buf_1 | 1 |
| sg13g2_fill_1 | 5 |
| sg13g2_fill_2 | 2457 |
| sg13g2_inv_1 | 1 |
| stscl_buf | 5 |
| stscl_rbias | 1 |

## Ring oscillation after extraction

The ring of stscl_ring (u0, u1, u2, u3, u4) is simulated in ngspice on the extraction of the routed GDS. Magic extracts it through `signoff extract` with the block's own configuration, against a schematic written from OpenROAD's routed Verilog over the cells' netlists, so the netlist keeps the block's net names. Each of the 16 NWell islands of our cells gets its junction capacitor to VSS on the block net that its well is tied to, taken from the kit's NWell-substrate diode at the corner's VDD (VDD - VSW/2 on a load's drain), and each island was checked to be an NWell of its own in the block's GDS. The block is biased by its own `stscl_rbias` from an ideal IREF of ISS and VREF VSW below VDD, and every corner runs in its own folder with one thread.

A rising edge at Y passes every stage once and comes back as a falling edge, because u4 inverts by its swapped outputs. The falling edge then goes round once more, so one period is two trips round the ring, and it holds one rising and one falling delay of each of the 5 stages. The Liberty arcs are single-ended from the related pin, so we follow the nets on the related pins: u0 A to Y, u1 A to Y, u2 A to Y, u3 A to Y, u4 A to Y_N. Each arc is taken at its output net's routed load (the wire capacitance below plus the Liberty capacitance of the pins it drives) and at the transition that the arc before it gives. The simulated stage delays are measured between the zero crossings of the differential pairs, so they add up to the period, while each one may differ from the single-ended Liberty arc.

| corner | Liberty | simulated period | Liberty sum | ratio | least swing of a ring net |
|---|---|---|---|---|---|
| typ (tt, 1.2 V, 25 C) | `lib/isotail_stscl_typ_1p20V_25C.lib` | 34.57 us | 38.65 us | 0.894 | 0.205 V |
| slow (ss, 1.08 V, 125 C) | `lib/isotail_stscl_slow_1p08V_125C.lib` | 32.68 us | 36.62 us | 0.892 | 0.209 V |

A ratio outside 0.8 to 1.25 would be a listed miss, and every corner is inside.

### Stage delays at typ

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 5.95 fF | rise | 14.5 us | 4.193 us | 4.241 us |
| u1 | A to Y | n2 | 4.48 fF | rise | 9.4 us | 3.571 us | 3.374 us |
| u2 | A to Y | n3 | 4.66 fF | rise | 7.64 us | 3.534 us | 2.792 us |
| u3 | A to Y | n4 | 5.61 fF | rise | 7.48 us | 3.744 us | 2.837 us |
| u4 | A to Y_N | Y | 19.4 fF | fall | 7.88 us | 5.394 us | 4.384 us |
| u0 | A to Y | n1 | 5.95 fF | fall | 9.17 us | 3.008 us | 3.395 us |
| u1 | A to Y | n2 | 4.48 fF | fall | 5.48 us | 2.634 us | 2.924 us |
| u2 | A to Y | n3 | 4.66 fF | fall | 4.54 us | 2.635 us | 2.712 us |
| u3 | A to Y | n4 | 5.61 fF | fall | 4.49 us | 2.801 us | 2.851 us |
| u4 | A to Y_N | Y | 19.4 fF | rise | 4.8 us | 7.137 us | 5.056 us |

### Stage delays at slow

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 5.92 fF | rise | 13.8 us | 4.227 us | 3.933 us |
| u1 | A to Y | n2 | 4.45 fF | rise | 9.51 us | 3.591 us | 3.184 us |
| u2 | A to Y | n3 | 4.63 fF | rise | 7.75 us | 3.513 us | 2.687 us |
| u3 | A to Y | n4 | 5.58 fF | rise | 7.42 us | 3.695 us | 2.735 us |
| u4 | A to Y_N | Y | 19.4 fF | fall | 7.75 us | 4.881 us | 4.212 us |
| u0 | A to Y | n1 | 5.92 fF | fall | 8.63 us | 2.685 us | 3.276 us |
| u1 | A to Y | n2 | 4.45 fF | fall | 5.35 us | 2.367 us | 2.785 us |
| u2 | A to Y | n3 | 4.63 fF | fall | 4.36 us | 2.375 us | 2.558 us |
| u3 | A to Y | n4 | 5.58 fF | fall | 4.22 us | 2.521 us | 2.683 us |
| u4 | A to Y_N | Y | 19.4 fF | rise | 4.5 us | 6.763 us | 4.625 us |

### Routed capacitance of the complementary pairs

The wire capacitance of a net is its total capacitance in the block's extraction, coupling included, less the capacitance that each cell on it has on that port in the cell's own extraction. The cells' Liberty arcs and pin capacitances already hold that part.

| pair | wire capacitance | of the complement | imbalance, in % of the smaller |
|---|---|---|---|
| Y / Y_N | 17 fF | 11.4 fF | 49 % |
| n1 / n1_n | 3.46 fF | 3.63 fF | 5 % |
| n2 / n2_n | 1.99 fF | 3.58 fF | 80 % |
| n3 / n3_n | 2.17 fF | 0.695 fF | 213 % |
| n4 / n4_n | 3.12 fF | 0.997 fF | 213 % |

### Wire capacitance by hand

The installed flow's RC settings for the kit give a capacitance per um of wire on each layer, correlated against extraction. Each net's DEF length on each layer at those values is a second calculation of its wire capacitance. It counts no via and no neighbour, so a net that runs beside another for long reads higher in the extraction. The extracted sum over the pairs' nets must lie within 0.67 to 1.5 times this sum, or the block fails.

| net | DEF length | by the flow's capacitance per um | extracted | ratio |
|---|---|---|---|---|
| Y | 74.2 um | 12.5 fF | 17 fF | 1.35 |
| Y_N | 69.2 um | 11.7 fF | 11.4 fF | 0.97 |
| n1 | 14.7 um | 2.54 fF | 3.46 fF | 1.36 |
| n1_n | 14.8 um | 2.53 fF | 3.63 fF | 1.44 |
| n2 | 10.3 um | 1.74 fF | 1.99 fF | 1.14 |
| n2_n | 13.5 um | 2.26 fF | 3.58 fF | 1.59 |
| n3 | 14.8 um | 2.63 fF | 2.17 fF | 0.83 |
| n3_n | 2.1 um | 0.386 fF | 0.695 fF | 1.80 |
| n4 | 10.5 um | 1.81 fF | 3.12 fF | 1.73 |
| n4_n | 7.5 um | 1.33 fF | 0.997 fF | 0.75 |
| all | | 39.4 fF | 48 fF | 1.22 |

### Stage delay by hand

An STSCL stage charges its outputs through loads of RL = VSW / ISS, so its delay is about ln2 RL CL. We take the stage with the heaviest extracted output pair and, for each net of the pair, add its extracted capacitance (wiring inside and outside the cells, coupling included), its well capacitors and the gate capacitance of the pins it drives (a pin's Liberty capacitance less its wiring in the cell's own extraction). CL is the mean of the two nets, and it leaves out the junctions of the stage's own drains. The simulated delay is the mean of the stage's rise and fall. The block fails outside 0.67 to 1.5.

| corner | stage | net: extracted + wells + gates | CL | ln2 RL CL | simulated | ratio |
|---|---|---|---|---|---|---|
| typ | u4 | Y: 19.4 + 6.91 + 1.43 fF, Y_N: 13.2 + 6.91 + 1.28 fF | 24.6 fF | 0.693 x 300 MOhm x 24.6 fF = 5.11 us | 4.72 us | 0.92 |
| slow | u4 | Y: 19.4 + 7.08 + 1.4 fF, Y_N: 13.2 + 7.08 + 1.25 fF | 24.7 fF | 0.693 x 300 MOhm x 24.7 fF = 5.14 us | 4.42 us | 0.86 |

### CPU time

| run | CPU time |
|---|---|
| signoff extract of the block | 0.07 min |
| ngspice at typ | 1.31 min |
| ngspice at slow | 1.17 min |

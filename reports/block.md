<!-- written by make block; edits are overwritten -->

# Routed block stscl_ring

| item | value |
|---|---|
| core area | 9434.9 um2 |
| utilisation (cells without fill) | 7.40 % |
| detailed-route violations after the last of 4 iterations | 0 |
| cell pins without an access point | 0 of 48 |
| VBN wire length | 62.1 um |
| VBP wire length | 98.1 um |
| OpenROAD CPU time | 0.32 min (0.23 min wall) |

| master | instances |
|---|---|
| sg13g2_buf_1 | 1 |
| sg13g2_fill_1 | 15 |
| sg13g2_fill_2 | 2428 |
| sg13g2_inv_1 | 1 |
| stscl_buf | 5 |
| stscl_mux2 | 1 |
| stscl_rbias | 1 |

## Ring oscillation after extraction

The ring of stscl_ring (u0, u1, u2, u3, u4, u5) is simulated in ngspice on the extraction of the routed GDS. Magic extracts it through `signoff extract` with the block's own configuration, against a schematic written from OpenROAD's routed Verilog over the cells' netlists, so the netlist keeps the block's net names. Each of the 19 NWell islands of our cells gets its junction capacitor to VSS on the block net that its well is tied to, taken from the kit's NWell-substrate diode at the corner's VDD (VDD - VSW/2 on a load's drain), and each island was checked to be an NWell of its own in the block's GDS. The block is biased by its own `stscl_rbias` from an ideal IREF of ISS and VREF VSW below VDD, and every corner runs in its own folder with one thread.

A rising edge at Y passes every stage once and comes back as a falling edge, because u4 inverts by its swapped outputs. The falling edge then goes round once more, so one period is two trips round the ring, and it holds one rising and one falling delay of each of the 6 stages. The Liberty arcs are single-ended from the related pin, so we follow the nets on the related pins: u0 A to Y, u1 A to Y, u2 A to Y, u3 A to Y, u4 A to Y_N, u5 A0 to Y. Each arc is taken at its output net's routed load (the wire capacitance below plus the Liberty capacitance of the pins it drives) and at the transition that the arc before it gives. The simulated stage delays are measured between the zero crossings of the differential pairs, so they add up to the period, while each one may differ from the single-ended Liberty arc.

The stage u5 (stscl_mux2) has inputs held by the testbench: S on SEL at VDD - VSW (logic 0), S_N on SEL_N at VDD (logic 1). Its function then follows A0 alone, so the ring passes u5 from A0 and the Liberty sum takes its arc from A0 to Y. The arc from A0 to Y_N must be there with the opposite sense, and an input that shares the pair of A0 loads the pair but moves no output.

| corner | Liberty | simulated period | Liberty sum | ratio | least swing of a ring net |
|---|---|---|---|---|---|
| typ (tt, 1.2 V, 25 C) | `lib/isotail_stscl_typ_1p20V_25C.lib` | 40.94 us | 42.15 us | 0.971 | 0.219 V |
| slow (ss, 1.08 V, 125 C) | `lib/isotail_stscl_slow_1p08V_125C.lib` | 38.81 us | 40.47 us | 0.959 | 0.22 V |

A ratio outside 0.8 to 1.25 would be a listed miss, and every corner is inside.

### Stage delays at typ

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 5.91 fF | rise | 11.2 us | 4.029 us | 3.685 us |
| u1 | A to Y | n2 | 4.36 fF | rise | 8.77 us | 3.549 us | 3.438 us |
| u2 | A to Y | n3 | 3.84 fF | rise | 7.62 us | 3.383 us | 3.041 us |
| u3 | A to Y | n4 | 5.58 fF | rise | 7.23 us | 3.756 us | 3.324 us |
| u4 | A to Y_N | n5 | 7.94 fF | fall | 7.95 us | 3.339 us | 3.807 us |
| u5 | A0 to Y | Y | 8.06 fF | fall | 5.88 us | 3.527 us | 4.286 us |
| u0 | A to Y | n1 | 5.91 fF | fall | 6.23 us | 2.941 us | 3.132 us |
| u1 | A to Y | n2 | 4.36 fF | fall | 5.1 us | 2.634 us | 2.825 us |
| u2 | A to Y | n3 | 3.84 fF | fall | 4.46 us | 2.512 us | 2.603 us |
| u3 | A to Y | n4 | 5.58 fF | fall | 4.25 us | 2.808 us | 2.934 us |
| u4 | A to Y_N | n5 | 7.94 fF | rise | 4.81 us | 4.344 us | 3.337 us |
| u5 | A0 to Y | Y | 8.06 fF | rise | 8.97 us | 5.328 us | 4.531 us |

### Stage delays at slow

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 5.88 fF | rise | 11.2 us | 4.06 us | 3.377 us |
| u1 | A to Y | n2 | 4.33 fF | rise | 8.9 us | 3.56 us | 3.189 us |
| u2 | A to Y | n3 | 3.81 fF | rise | 7.63 us | 3.375 us | 2.868 us |
| u3 | A to Y | n4 | 5.55 fF | rise | 7.17 us | 3.712 us | 3.155 us |
| u4 | A to Y_N | n5 | 7.87 fF | fall | 7.79 us | 3.004 us | 3.643 us |
| u5 | A0 to Y | Y | 8.03 fF | fall | 5.7 us | 3.238 us | 4.072 us |
| u0 | A to Y | n1 | 5.88 fF | fall | 6.85 us | 2.669 us | 3.072 us |
| u1 | A to Y | n2 | 4.33 fF | fall | 5.04 us | 2.377 us | 2.748 us |
| u2 | A to Y | n3 | 3.81 fF | fall | 4.28 us | 2.269 us | 2.523 us |
| u3 | A to Y | n4 | 5.55 fF | fall | 4.01 us | 2.533 us | 2.824 us |
| u4 | A to Y_N | n5 | 7.87 fF | rise | 4.49 us | 4.174 us | 3.188 us |
| u5 | A0 to Y | Y | 8.03 fF | rise | 8.56 us | 5.5 us | 4.153 us |

### Routed capacitance of the complementary pairs

The wire capacitance of a net is its total capacitance in the block's extraction, coupling included, less the capacitance that each cell on it has on that port in the cell's own extraction. The cells' Liberty arcs and pin capacitances already hold that part.

| pair | wire capacitance | of the complement | imbalance, in % of the smaller |
|---|---|---|---|
| SEL / SEL_N | 8.35 fF | 5.97 fF | 40 % |
| Y / Y_N | 5.52 fF | 12.5 fF | 126 % |
| n1 / n1_n | 3.37 fF | 1.97 fF | 71 % |
| n2 / n2_n | 1.82 fF | 2.21 fF | 22 % |
| n3 / n3_n | 1.3 fF | 0.692 fF | 88 % |
| n4 / n4_n | 3.04 fF | 2.13 fF | 43 % |
| n5 / n5_n | 3.52 fF | 2.8 fF | 25 % |

### Wire capacitance by hand

The installed flow's RC settings for the kit give a capacitance per um of wire on each layer, correlated against extraction. Each net's DEF length on each layer at those values is a second calculation of its wire capacitance. It counts no via and no neighbour, so a net that runs beside another for long reads higher in the extraction. The extracted sum over the pairs' nets must lie within 0.67 to 1.5 times this sum, or the block fails.

| net | DEF length | by the flow's capacitance per um | extracted | ratio |
|---|---|---|---|---|
| SEL | 66.6 um | 11.2 fF | 8.35 fF | 0.74 |
| SEL_N | 61.6 um | 10.3 fF | 5.97 fF | 0.58 |
| Y | 58.7 um | 9.82 fF | 5.52 fF | 0.56 |
| Y_N | 67.4 um | 11.4 fF | 12.5 fF | 1.10 |
| n1 | 13.9 um | 2.43 fF | 3.37 fF | 1.39 |
| n1_n | 8.5 um | 1.54 fF | 1.97 fF | 1.28 |
| n2 | 13.0 um | 2.24 fF | 1.82 fF | 0.81 |
| n2_n | 13.7 um | 2.31 fF | 2.21 fF | 0.96 |
| n3 | 8.6 um | 1.56 fF | 1.3 fF | 0.83 |
| n3_n | 2.5 um | 0.431 fF | 0.692 fF | 1.60 |
| n4 | 12.8 um | 2.21 fF | 3.04 fF | 1.38 |
| n4_n | 15.2 um | 2.6 fF | 2.13 fF | 0.82 |
| n5 | 12.9 um | 2.22 fF | 3.52 fF | 1.58 |
| n5_n | 16.7 um | 2.84 fF | 2.8 fF | 0.99 |
| all | | 63.2 fF | 55.2 fF | 0.87 |

### Stage delay by hand

An STSCL stage charges its outputs through loads of RL = VSW / ISS, so its delay is about ln2 RL CL. We take the stage with the heaviest extracted output pair and, for each net of the pair, add its extracted capacitance (wiring inside and outside the cells, coupling included), its well capacitors and the gate capacitance of the pins it drives (a pin's Liberty capacitance less its wiring in the cell's own extraction). CL is the mean of the two nets, and it leaves out the junctions of the stage's own drains. The simulated delay is the mean of the stage's rise and fall. The block fails outside 0.67 to 1.5.

| corner | stage | net: extracted + wells + gates | CL | ln2 RL CL | simulated | ratio |
|---|---|---|---|---|---|---|
| typ | u5 | Y: 9.28 + 6.91 + 1.46 fF, Y_N: 16.5 + 6.91 + 1.22 fF | 21.1 fF | 0.693 x 300 MOhm x 21.1 fF = 4.4 us | 4.41 us | 1.00 |
| slow | u5 | Y: 9.28 + 7.08 + 1.43 fF, Y_N: 16.5 + 7.08 + 1.19 fF | 21.3 fF | 0.693 x 300 MOhm x 21.3 fF = 4.42 us | 4.11 us | 0.93 |

### CPU time

| run | CPU time |
|---|---|
| signoff extract of the block | 0.05 min |
| ngspice at typ | 0.86 min |
| ngspice at slow | 0.87 min |

## The kit's DRC with antennas

The kit's `run_drc.py` ran on the block's GDS with `--antenna --no_density`. This runs its main deck, its extra deck (`sg13g2_maximal`) and its antenna deck one after another, each with 2 threads. Density is left out because it is a whole-chip figure, and the block's density is measured on a framed copy instead.

| item | value |
|---|---|
| rules run | 893 |
| violations | 0 |
| CPU time | 1.04 min |

## Density on a framed copy

Global density is a whole-chip figure, so we measure it on a copy of the block inside the kit's seal ring. The kit's `sealring.py` drew a ring of 260 by 260 um with the block in its centre, the kit's `filler.py` filled Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and `run_drc.py --density_only` measured the filled copy. Its chip area is 67600 um2, of which the block takes 29 %. The three runs took 0.21 CPU min. Minima that are missed are listed in the pending row `stscl_ring:density`.

| layer | density % | min % | max % | met |
|---|---|---|---|---|
| Activ | 22.11 | 35.00 | 55.00 | no |
| GatPoly | 11.91 | 15.00 | none | no |
| Metal1 | 20.77 | 35.00 | 60.00 | no |
| Metal2 | 24.27 | 35.00 | 60.00 | no |
| Metal3 | 22.13 | 35.00 | 60.00 | no |
| Metal4 | 22.42 | 35.00 | 60.00 | no |
| Metal5 | 22.38 | 35.00 | 60.00 | no |
| TopMetal1 | 19.55 | 25.00 | 70.00 | no |
| TopMetal2 | 18.80 | 25.00 | 70.00 | no |
| LBE | 0.00 | none | 20.00 | yes |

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
| OpenROAD CPU time | 0.38 min (0.29 min wall) |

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
| typ (tt, 1.2 V, 25 C) | `lib/isotail_stscl_typ_1p20V_25C.lib` | 41.16 us | 42.31 us | 0.973 | 0.22 V |
| slow (ss, 1.08 V, 125 C) | `lib/isotail_stscl_slow_1p08V_125C.lib` | 39.02 us | 40.62 us | 0.961 | 0.221 V |

A ratio outside 0.8 to 1.25 would be a listed miss, and every corner is inside.

### Stage delays at typ

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 6.3 fF | rise | 11.2 us | 4.118 us | 3.689 us |
| u1 | A to Y | n2 | 4.44 fF | rise | 8.94 us | 3.575 us | 3.463 us |
| u2 | A to Y | n3 | 3.93 fF | rise | 7.68 us | 3.405 us | 3.044 us |
| u3 | A to Y | n4 | 5.38 fF | rise | 7.28 us | 3.711 us | 3.353 us |
| u4 | A to Y_N | n5 | 7.95 fF | fall | 7.86 us | 3.339 us | 3.96 us |
| u5 | A0 to Y | Y | 8.06 fF | fall | 5.87 us | 3.525 us | 4.194 us |
| u0 | A to Y | n1 | 6.3 fF | fall | 6.23 us | 3.01 us | 3.1 us |
| u1 | A to Y | n2 | 4.44 fF | fall | 5.21 us | 2.651 us | 2.823 us |
| u2 | A to Y | n3 | 3.93 fF | fall | 4.5 us | 2.53 us | 2.611 us |
| u3 | A to Y | n4 | 5.38 fF | fall | 4.28 us | 2.773 us | 2.92 us |
| u4 | A to Y_N | n5 | 7.95 fF | rise | 4.74 us | 4.348 us | 3.54 us |
| u5 | A0 to Y | Y | 8.06 fF | rise | 8.97 us | 5.325 us | 4.467 us |

### Stage delays at slow

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 6.27 fF | rise | 11.2 us | 4.139 us | 3.377 us |
| u1 | A to Y | n2 | 4.41 fF | rise | 9.05 us | 3.587 us | 3.217 us |
| u2 | A to Y | n3 | 3.9 fF | rise | 7.7 us | 3.397 us | 2.874 us |
| u3 | A to Y | n4 | 5.35 fF | rise | 7.22 us | 3.672 us | 3.185 us |
| u4 | A to Y_N | n5 | 7.88 fF | fall | 7.71 us | 3.005 us | 3.792 us |
| u5 | A0 to Y | Y | 8.03 fF | fall | 5.69 us | 3.236 us | 4.004 us |
| u0 | A to Y | n1 | 6.27 fF | fall | 6.84 us | 2.732 us | 3.035 us |
| u1 | A to Y | n2 | 4.41 fF | fall | 5.14 us | 2.392 us | 2.743 us |
| u2 | A to Y | n3 | 3.9 fF | fall | 4.32 us | 2.286 us | 2.53 us |
| u3 | A to Y | n4 | 5.35 fF | fall | 4.04 us | 2.501 us | 2.812 us |
| u4 | A to Y_N | n5 | 7.88 fF | rise | 4.44 us | 4.177 us | 3.372 us |
| u5 | A0 to Y | Y | 8.03 fF | rise | 8.56 us | 5.497 us | 4.079 us |

### Routed capacitance of the complementary pairs

The wire capacitance of a net is its total capacitance in the block's extraction, coupling included, less the capacitance that each cell on it has on that port in the cell's own extraction. The cells' Liberty arcs and pin capacitances already hold that part.

| pair | wire capacitance | of the complement | imbalance, in % of the smaller |
|---|---|---|---|
| SEL / SEL_N | 8.35 fF | 5.96 fF | 40 % |
| Y / Y_N | 5.53 fF | 12.1 fF | 120 % |
| n1 / n1_n | 3.76 fF | 1.84 fF | 104 % |
| n2 / n2_n | 1.9 fF | 2.32 fF | 22 % |
| n3 / n3_n | 1.39 fF | 0.713 fF | 95 % |
| n4 / n4_n | 2.84 fF | 3.16 fF | 11 % |
| n5 / n5_n | 3.54 fF | 3.56 fF | 1 % |

### Wire capacitance by hand

The installed flow's RC settings for the kit give a capacitance per um of wire on each layer, correlated against extraction. Each net's DEF length on each layer at those values is a second calculation of its wire capacitance. It counts no via and no neighbour, so a net that runs beside another for long reads higher in the extraction. The extracted sum over the pairs' nets must lie within 0.67 to 1.5 times this sum, or the block fails.

| net | DEF length | by the flow's capacitance per um | extracted | ratio |
|---|---|---|---|---|
| SEL | 66.6 um | 11.2 fF | 8.35 fF | 0.74 |
| SEL_N | 61.6 um | 10.3 fF | 5.96 fF | 0.58 |
| Y | 58.7 um | 9.82 fF | 5.53 fF | 0.56 |
| Y_N | 67.4 um | 11.4 fF | 12.1 fF | 1.06 |
| n1 | 13.9 um | 2.43 fF | 3.76 fF | 1.55 |
| n1_n | 8.5 um | 1.54 fF | 1.84 fF | 1.20 |
| n2 | 13.0 um | 2.24 fF | 1.9 fF | 0.85 |
| n2_n | 12.7 um | 2.16 fF | 2.32 fF | 1.07 |
| n3 | 8.6 um | 1.56 fF | 1.39 fF | 0.89 |
| n3_n | 2.5 um | 0.431 fF | 0.713 fF | 1.65 |
| n4 | 12.8 um | 2.21 fF | 2.84 fF | 1.29 |
| n4_n | 15.2 um | 2.59 fF | 3.16 fF | 1.22 |
| n5 | 14.0 um | 2.42 fF | 3.54 fF | 1.46 |
| n5_n | 16.7 um | 2.84 fF | 3.56 fF | 1.25 |
| all | | 63.2 fF | 57 fF | 0.90 |

### Stage delay by hand

An STSCL stage charges its outputs through loads of RL = VSW / ISS, so its delay is about ln2 RL CL. We take the stage with the heaviest extracted output pair and, for each net of the pair, add its extracted capacitance (wiring inside and outside the cells, coupling included), its well capacitors and the gate capacitance of the pins it drives (a pin's Liberty capacitance less its wiring in the cell's own extraction). CL is the mean of the two nets, and it leaves out the junctions of the stage's own drains. The simulated delay is the mean of the stage's rise and fall. The block fails outside 0.67 to 1.5.

| corner | stage | net: extracted + wells + gates | CL | ln2 RL CL | simulated | ratio |
|---|---|---|---|---|---|---|
| typ | u5 | Y: 9.28 + 6.91 + 1.46 fF, Y_N: 16.1 + 6.91 + 1.22 fF | 21 fF | 0.693 x 300 MOhm x 21 fF = 4.36 us | 4.33 us | 0.99 |
| slow | u5 | Y: 9.28 + 7.08 + 1.43 fF, Y_N: 16.1 + 7.08 + 1.19 fF | 21.1 fF | 0.693 x 300 MOhm x 21.1 fF = 4.38 us | 4.04 us | 0.92 |

### CPU time

| run | CPU time |
|---|---|
| signoff extract of the block | 0.06 min |
| ngspice at typ | 1.19 min |
| ngspice at slow | 1.23 min |

## The kit's DRC with antennas

The kit's `run_drc.py` ran on the block's GDS with `--antenna --no_density`. This runs its main deck, its extra deck (`sg13g2_maximal`) and its antenna deck one after another, each with 2 threads. Density is left out because it is a whole-chip figure, and the block's density is measured on a framed copy instead.

| item | value |
|---|---|
| rules run | 893 |
| violations | 0 |
| CPU time | 1.06 min |

## Density on a framed copy

Global density is a whole-chip figure, so we measure it on a copy of the block inside the kit's seal ring. The kit's `sealring.py` drew a ring of 260 by 260 um with the block in its centre, the kit's `filler.py` filled Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and `run_drc.py --density_only` measured the filled copy. Its chip area is 67600 um2, of which the block takes 29 %. The three runs took 0.22 CPU min. Minima that are missed are listed in the pending row `stscl_ring:density`.

| layer | density % | min % | max % | met |
|---|---|---|---|---|
| Activ | 22.11 | 35.00 | 55.00 | no |
| GatPoly | 11.91 | 15.00 | none | no |
| Metal1 | 20.77 | 35.00 | 60.00 | no |
| Metal2 | 24.27 | 35.00 | 60.00 | no |
| Metal3 | 22.13 | 35.00 | 60.00 | no |
| Metal4 | 22.44 | 35.00 | 60.00 | no |
| Metal5 | 22.38 | 35.00 | 60.00 | no |
| TopMetal1 | 19.55 | 25.00 | 70.00 | no |
| TopMetal2 | 18.80 | 25.00 | 70.00 | no |
| LBE | 0.00 | none | 20.00 | yes |

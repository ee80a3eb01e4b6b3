<!-- written by make block; edits are overwritten -->

# Routed block stscl_ring

| item | value |
|---|---|
| core area | 9434.9 um2 |
| utilisation (cells without fill) | 7.40 % |
| detailed-route violations after the last of 3 iterations | 0 |
| cell pins without an access point | 0 of 48 |
| VBN wire length | 74.6 um |
| VBP wire length | 93.8 um |
| OpenROAD CPU time | 0.20 min (0.20 min wall) |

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
| typ (tt, 1.2 V, 25 C) | `lib/isotail_stscl_typ_1p20V_25C.lib` | 44.27 us | 44.95 us | 0.985 | 0.232 V |
| slow (ss, 1.08 V, 125 C) | `lib/isotail_stscl_slow_1p08V_125C.lib` | 41.92 us | 43.04 us | 0.974 | 0.23 V |

A ratio outside 0.8 to 1.25 would be a listed miss, and every corner is inside.

### Stage delays at typ

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 6.34 fF | rise | 12.4 us | 4.198 us | 3.181 us |
| u1 | A to Y | n2 | 6.95 fF | rise | 9.22 us | 4.162 us | 3.09 us |
| u2 | A to Y | n3 | 5.84 fF | rise | 8.85 us | 3.888 us | 3.549 us |
| u3 | A to Y | n4 | 5.16 fF | rise | 8.29 us | 3.705 us | 3.012 us |
| u4 | A to Y_N | n5 | 6.99 fF | fall | 7.9 us | 3.166 us | 3.572 us |
| u5 | A0 to Y | Y | 10.8 fF | fall | 5.61 us | 3.987 us | 5.344 us |
| u0 | A to Y | n1 | 6.34 fF | fall | 7.43 us | 3.057 us | 3.578 us |
| u1 | A to Y | n2 | 6.95 fF | fall | 5.39 us | 3.098 us | 3.364 us |
| u2 | A to Y | n3 | 5.84 fF | fall | 5.3 us | 2.899 us | 3.818 us |
| u3 | A to Y | n4 | 5.16 fF | fall | 4.94 us | 2.769 us | 3.169 us |
| u4 | A to Y_N | n5 | 6.99 fF | rise | 4.68 us | 4.118 us | 3.566 us |
| u5 | A0 to Y | Y | 10.8 fF | rise | 8.52 us | 5.908 us | 5.024 us |

### Stage delays at slow

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 6.31 fF | rise | 12.2 us | 4.223 us | 3.103 us |
| u1 | A to Y | n2 | 6.92 fF | rise | 9.34 us | 4.126 us | 3.022 us |
| u2 | A to Y | n3 | 5.81 fF | rise | 8.78 us | 3.858 us | 3.418 us |
| u3 | A to Y | n4 | 5.13 fF | rise | 8.19 us | 3.684 us | 2.884 us |
| u4 | A to Y_N | n5 | 6.92 fF | fall | 7.8 us | 2.85 us | 3.337 us |
| u5 | A0 to Y | Y | 10.8 fF | fall | 5.47 us | 3.683 us | 4.836 us |
| u0 | A to Y | n1 | 6.31 fF | fall | 7.74 us | 2.761 us | 3.381 us |
| u1 | A to Y | n2 | 6.92 fF | fall | 5.31 us | 2.802 us | 3.179 us |
| u2 | A to Y | n3 | 5.81 fF | fall | 5.04 us | 2.616 us | 3.608 us |
| u3 | A to Y | n4 | 5.13 fF | fall | 4.68 us | 2.499 us | 3.024 us |
| u4 | A to Y_N | n5 | 6.92 fF | rise | 4.43 us | 3.96 us | 3.396 us |
| u5 | A0 to Y | Y | 10.8 fF | rise | 8.12 us | 5.976 us | 4.733 us |

### Routed capacitance of the complementary pairs

The wire capacitance of a net is its total capacitance in the block's extraction, coupling included, less the capacitance that each cell on it has on that port in the cell's own extraction. The cells' Liberty arcs and pin capacitances already hold that part.

| pair | wire capacitance | of the complement | imbalance, in % of the smaller |
|---|---|---|---|
| SEL / SEL_N | 6.75 fF | 7.17 fF | 6 % |
| Y / Y_N | 8.31 fF | 17.3 fF | 108 % |
| n1 / n1_n | 3.8 fF | 2.52 fF | 51 % |
| n2 / n2_n | 4.41 fF | 2.79 fF | 58 % |
| n3 / n3_n | 3.3 fF | 3.49 fF | 6 % |
| n4 / n4_n | 2.62 fF | 1.85 fF | 42 % |
| n5 / n5_n | 2.53 fF | 3.04 fF | 20 % |

### Wire capacitance by hand

The installed flow's RC settings for the kit give a capacitance per um of wire on each layer, correlated against extraction. Each net's DEF length on each layer at those values is a second calculation of its wire capacitance. It counts no via and no neighbour, so a net that runs beside another for long reads higher in the extraction. The extracted sum over the pairs' nets must lie within 0.67 to 1.5 times this sum, or the block fails.

| net | DEF length | by the flow's capacitance per um | extracted | ratio |
|---|---|---|---|---|
| SEL | 63.4 um | 10.6 fF | 6.75 fF | 0.64 |
| SEL_N | 65.4 um | 11 fF | 7.17 fF | 0.65 |
| Y | 62.9 um | 10.5 fF | 8.31 fF | 0.79 |
| Y_N | 73.6 um | 12.4 fF | 17.3 fF | 1.39 |
| n1 | 14.7 um | 2.58 fF | 3.8 fF | 1.48 |
| n1_n | 11.3 um | 1.99 fF | 2.52 fF | 1.27 |
| n2 | 26.9 um | 4.61 fF | 4.41 fF | 0.96 |
| n2_n | 18.4 um | 3.13 fF | 2.79 fF | 0.89 |
| n3 | 10.7 um | 1.82 fF | 3.3 fF | 1.81 |
| n3_n | 12.9 um | 2.18 fF | 3.49 fF | 1.60 |
| n4 | 19.4 um | 3.47 fF | 2.62 fF | 0.76 |
| n4_n | 10.6 um | 1.89 fF | 1.85 fF | 0.98 |
| n5 | 11.9 um | 2.11 fF | 2.53 fF | 1.20 |
| n5_n | 12.3 um | 2.14 fF | 3.04 fF | 1.42 |
| all | | 70.5 fF | 69.9 fF | 0.99 |

### Stage delay by hand

An STSCL stage charges its outputs through loads of RL = VSW / ISS, so its delay is about ln2 RL CL. We take the stage with the heaviest extracted output pair and, for each net of the pair, add its extracted capacitance (wiring inside and outside the cells, coupling included), its well capacitors and the gate capacitance of the pins it drives (a pin's Liberty capacitance less its wiring in the cell's own extraction). CL is the mean of the two nets, and it leaves out the junctions of the stage's own drains. The simulated delay is the mean of the stage's rise and fall. The block fails outside 0.67 to 1.5.

| corner | stage | net: extracted + wells + gates | CL | ln2 RL CL | simulated | ratio |
|---|---|---|---|---|---|---|
| typ | u5 | Y: 12.2 + 6.91 + 1.46 fF, Y_N: 21.2 + 6.91 + 1.22 fF | 24.9 fF | 0.693 x 300 MOhm x 24.9 fF = 5.19 us | 5.18 us | 1.00 |
| slow | u5 | Y: 12.2 + 7.08 + 1.43 fF, Y_N: 21.2 + 7.08 + 1.19 fF | 25.1 fF | 0.693 x 300 MOhm x 25.1 fF = 5.22 us | 4.78 us | 0.92 |

### CPU time

| run | CPU time |
|---|---|
| signoff extract of the block | 0.06 min |
| ngspice at typ | 1.12 min |
| ngspice at slow | 1.02 min |

## The kit's DRC with antennas

The kit's `run_drc.py` ran on the block's GDS with `--antenna --no_density`. This runs its main deck, its extra deck (`sg13g2_maximal`) and its antenna deck one after another, each with 2 threads. Density is left out because it is a whole-chip figure, and the block's density is measured on a framed copy instead.

| item | value |
|---|---|
| rules run | 893 |
| violations | 0 |
| CPU time | 1.10 min |

## Density on a framed copy

Global density is a whole-chip figure, so we measure it on a copy of the block inside the kit's seal ring. The kit's `sealring.py` drew a ring of 260 by 260 um with the block in its centre, the kit's `filler.py` filled Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and `run_drc.py --density_only` measured the filled copy. Its chip area is 67600 um2, of which the block takes 29 %. The three runs took 0.22 CPU min. Minima that are missed are listed in the pending row `stscl_ring:density`.

| layer | density % | min % | max % | met |
|---|---|---|---|---|
| Activ | 22.11 | 35.00 | 55.00 | no |
| GatPoly | 11.91 | 15.00 | none | no |
| Metal1 | 20.77 | 35.00 | 60.00 | no |
| Metal2 | 24.40 | 35.00 | 60.00 | no |
| Metal3 | 22.13 | 35.00 | 60.00 | no |
| Metal4 | 22.43 | 35.00 | 60.00 | no |
| Metal5 | 22.38 | 35.00 | 60.00 | no |
| TopMetal1 | 19.55 | 25.00 | 70.00 | no |
| TopMetal2 | 18.80 | 25.00 | 70.00 | no |
| LBE | 0.00 | none | 20.00 | yes |

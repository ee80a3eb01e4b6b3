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
| OpenROAD CPU time | 0.28 min (0.19 min wall) |

| master | instances |
|---|---|
| sg13g2_buf_1 | 1 |
| sg13g2_fill_1 | 9 |
| sg13g2_fill_2 | 2447 |
| sg13g2_inv_1 | 1 |
| stscl_buf | 5 |
| stscl_rbias | 1 |

## Ring oscillation after extraction

The ring of stscl_ring (u0, u1, u2, u3, u4) is simulated in ngspice on the extraction of the routed GDS. Magic extracts it through `signoff extract` with the block's own configuration, against a schematic written from OpenROAD's routed Verilog over the cells' netlists, so the netlist keeps the block's net names. Each of the 17 NWell islands of our cells gets its junction capacitor to VSS on the block net that its well is tied to, taken from the kit's NWell-substrate diode at the corner's VDD (VDD - VSW/2 on a load's drain), and each island was checked to be an NWell of its own in the block's GDS. The block is biased by its own `stscl_rbias` from an ideal IREF of ISS and VREF VSW below VDD, and every corner runs in its own folder with one thread.

A rising edge at Y passes every stage once and comes back as a falling edge, because u4 inverts by its swapped outputs. The falling edge then goes round once more, so one period is two trips round the ring, and it holds one rising and one falling delay of each of the 5 stages. The Liberty arcs are single-ended from the related pin, so we follow the nets on the related pins: u0 A to Y, u1 A to Y, u2 A to Y, u3 A to Y, u4 A to Y_N. Each arc is taken at its output net's routed load (the wire capacitance below plus the Liberty capacitance of the pins it drives) and at the transition that the arc before it gives. The simulated stage delays are measured between the zero crossings of the differential pairs, so they add up to the period, while each one may differ from the single-ended Liberty arc.

| corner | Liberty | simulated period | Liberty sum | ratio | least swing of a ring net |
|---|---|---|---|---|---|
| typ (tt, 1.2 V, 25 C) | `lib/isotail_stscl_typ_1p20V_25C.lib` | 35.59 us | 35.65 us | 0.998 | 0.231 V |
| slow (ss, 1.08 V, 125 C) | `lib/isotail_stscl_slow_1p08V_125C.lib` | 33.71 us | 33.79 us | 0.998 | 0.231 V |

A ratio outside 0.8 to 1.25 would be a listed miss, and every corner is inside.

### Stage delays at typ

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 6.67 fF | rise | 9.51 us | 4.11 us | 3.559 us |
| u1 | A to Y | n2 | 5.63 fF | rise | 8.76 us | 3.835 us | 3.489 us |
| u2 | A to Y | n3 | 4.88 fF | rise | 8.18 us | 3.639 us | 2.692 us |
| u3 | A to Y | n4 | 7.14 fF | rise | 7.77 us | 4.144 us | 3.047 us |
| u4 | A to Y_N | Y | 8.97 fF | fall | 8.75 us | 3.557 us | 4.246 us |
| u0 | A to Y | n1 | 6.67 fF | fall | 6.26 us | 3.077 us | 3.802 us |
| u1 | A to Y | n2 | 5.63 fF | fall | 5.33 us | 2.862 us | 3.85 us |
| u2 | A to Y | n3 | 4.88 fF | fall | 4.88 us | 2.719 us | 3.087 us |
| u3 | A to Y | n4 | 7.14 fF | fall | 4.59 us | 3.104 us | 3.428 us |
| u4 | A to Y_N | Y | 8.97 fF | rise | 5.3 us | 4.605 us | 4.394 us |

### Stage delays at slow

| stage | arc | output net | load | edge | input transition | Liberty delay | simulated delay |
|---|---|---|---|---|---|---|---|
| u0 | A to Y | n1 | 6.64 fF | rise | 9.11 us | 4.051 us | 3.421 us |
| u1 | A to Y | n2 | 5.6 fF | rise | 8.6 us | 3.804 us | 3.37 us |
| u2 | A to Y | n3 | 4.85 fF | rise | 8.07 us | 3.619 us | 2.624 us |
| u3 | A to Y | n4 | 7.11 fF | rise | 7.67 us | 4.067 us | 2.929 us |
| u4 | A to Y_N | Y | 8.94 fF | fall | 8.53 us | 3.2 us | 4.002 us |
| u0 | A to Y | n1 | 6.64 fF | fall | 6.08 us | 2.775 us | 3.558 us |
| u1 | A to Y | n2 | 5.6 fF | fall | 5.1 us | 2.583 us | 3.556 us |
| u2 | A to Y | n3 | 4.85 fF | fall | 4.64 us | 2.454 us | 2.89 us |
| u3 | A to Y | n4 | 7.11 fF | fall | 4.34 us | 2.806 us | 3.216 us |
| u4 | A to Y_N | Y | 8.94 fF | rise | 4.95 us | 4.434 us | 4.146 us |

### Routed capacitance of the complementary pairs

The wire capacitance of a net is its total capacitance in the block's extraction, coupling included, less the capacitance that each cell on it has on that port in the cell's own extraction. The cells' Liberty arcs and pin capacitances already hold that part.

| pair | wire capacitance | of the complement | imbalance, in % of the smaller |
|---|---|---|---|
| Y / Y_N | 6.43 fF | 8.71 fF | 36 % |
| n1 / n1_n | 4.13 fF | 4.25 fF | 3 % |
| n2 / n2_n | 3.09 fF | 3.6 fF | 17 % |
| n3 / n3_n | 2.35 fF | 0.608 fF | 286 % |
| n4 / n4_n | 4.6 fF | 2.21 fF | 109 % |

### Wire capacitance by hand

The installed flow's RC settings for the kit give a capacitance per um of wire on each layer, correlated against extraction. Each net's DEF length on each layer at those values is a second calculation of its wire capacitance. It counts no via and no neighbour, so a net that runs beside another for long reads higher in the extraction. The extracted sum over the pairs' nets must lie within 0.67 to 1.5 times this sum, or the block fails.

| net | DEF length | by the flow's capacitance per um | extracted | ratio |
|---|---|---|---|---|
| Y | 68.4 um | 11.5 fF | 6.43 fF | 0.56 |
| Y_N | 61.4 um | 10.3 fF | 8.71 fF | 0.85 |
| n1 | 22.3 um | 3.77 fF | 4.13 fF | 1.10 |
| n1_n | 15.4 um | 2.56 fF | 4.25 fF | 1.66 |
| n2 | 11.2 um | 1.9 fF | 3.09 fF | 1.63 |
| n2_n | 13.5 um | 2.26 fF | 3.6 fF | 1.59 |
| n3 | 9.0 um | 1.57 fF | 2.35 fF | 1.49 |
| n3_n | 2.6 um | 0.432 fF | 0.608 fF | 1.41 |
| n4 | 10.5 um | 1.81 fF | 4.6 fF | 2.54 |
| n4_n | 6.0 um | 1.02 fF | 2.21 fF | 2.16 |
| all | | 37.2 fF | 40 fF | 1.08 |

### Stage delay by hand

An STSCL stage charges its outputs through loads of RL = VSW / ISS, so its delay is about ln2 RL CL. We take the stage with the heaviest extracted output pair and, for each net of the pair, add its extracted capacitance (wiring inside and outside the cells, coupling included), its well capacitors and the gate capacitance of the pins it drives (a pin's Liberty capacitance less its wiring in the cell's own extraction). CL is the mean of the two nets, and it leaves out the junctions of the stage's own drains. The simulated delay is the mean of the stage's rise and fall. The block fails outside 0.67 to 1.5.

| corner | stage | net: extracted + wells + gates | CL | ln2 RL CL | simulated | ratio |
|---|---|---|---|---|---|---|
| typ | u4 | Y: 8.97 + 6.91 + 1.46 fF, Y_N: 11.5 + 6.91 + 1.22 fF | 18.5 fF | 0.693 x 300 MOhm x 18.5 fF = 3.85 us | 4.32 us | 1.12 |
| slow | u4 | Y: 8.97 + 7.08 + 1.43 fF, Y_N: 11.5 + 7.08 + 1.19 fF | 18.6 fF | 0.693 x 300 MOhm x 18.6 fF = 3.88 us | 4.07 us | 1.05 |

### CPU time

| run | CPU time |
|---|---|
| signoff extract of the block | 0.07 min |
| ngspice at typ | 2.12 min |
| ngspice at slow | 2.00 min |

## The kit's DRC with antennas

The kit's `run_drc.py` ran on the block's GDS with `--antenna --no_density`. This runs its main deck, its extra deck (`sg13g2_maximal`) and its antenna deck one after another, each with 2 threads. Density is left out because it is a whole-chip figure, and the block's density is measured on a framed copy instead.

| item | value |
|---|---|
| rules run | 893 |
| violations | 0 |
| CPU time | 1.82 min |

## Density on a framed copy

Global density is a whole-chip figure, so we measure it on a copy of the block inside the kit's seal ring. The kit's `sealring.py` drew a ring of 260 by 260 um with the block in its centre, the kit's `filler.py` filled Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and `run_drc.py --density_only` measured the filled copy. Its chip area is 67600 um2, of which the block takes 29 %. The three runs took 0.35 CPU min. Minima that are missed are listed in the pending row `stscl_ring:density`.

| layer | density % | min % | max % | met |
|---|---|---|---|---|
| Activ | 22.12 | 35.00 | 55.00 | no |
| GatPoly | 11.92 | 15.00 | none | no |
| Metal1 | 20.75 | 35.00 | 60.00 | no |
| Metal2 | 24.61 | 35.00 | 60.00 | no |
| Metal3 | 22.02 | 35.00 | 60.00 | no |
| Metal4 | 22.41 | 35.00 | 60.00 | no |
| Metal5 | 22.38 | 35.00 | 60.00 | no |
| TopMetal1 | 19.55 | 25.00 | 70.00 | no |
| TopMetal2 | 18.80 | 25.00 | 70.00 | no |
| LBE | 0.00 | none | 20.00 | yes |

<!-- written by make rbias-loop; edits are overwritten -->

# Loop phase margin of stscl_rbias against its step overshoot

Both loops of the schematic `stscl_rbias` are simulated at the slow corner (ss, 1.08 V, 125 C) with ISS = 1 nA sunk from IREF, VREF 0.3 V below VDD and 1 pF on VBP and on VBN. Each loop is opened at one input gate of its amplifier. A 1e15 H inductor from the original net to that gate holds the closed operating point, and the AC signal enters the gate through 1 F. The return ratio is T = -V(net)/V(gate) from 1 Hz to 100 MHz, at 20 points a decade.

The predicted overshoot is that of a second-order loop, 100 exp(-pi zeta / sqrt(1 - zeta^2)) % with zeta = PM/100, and 0 once PM reaches 100 deg. The measured overshoot comes from a step of IREF from 0.9 ISS to ISS on the closed cell at the same corner and load, rising in 100 ns at 20 us. It is taken beyond the final value in the direction of the step, in % of the node's own step, as the replica bias bench defines it.

| loop | opened at | net | bias net | gain at 1 Hz | unity gain | phase margin | predicted overshoot | measured overshoot | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 1 | XM1 gate | IREF | VBP | 30.7 dB | 1.18 kHz | 91.6 deg | 0.0778 % | 4.7e-06 % | agrees |
| 2 | XM4 gate | OUTR | VBN | 42.7 dB | 0.63 kHz | 90.3 deg | 0.138 % | 0 % | agrees |

A measured overshoot agrees when it exceeds the prediction by at most 2 points and falls below it by at most half the prediction plus 2 points.

VBP settles from 0.9328 V to 0.9277 V, a step of -5.123 mV. VBN settles from 0.3618 V to 0.3667 V, a step of +4.988 mV.

## Runs

3 ngspice runs, one thread each, in build/loop/slow_1p with the kit's .spiceinit, PDK=ihp-sg13g2 and OMP_NUM_THREADS=1. The check itself is started as below.

```
python -m isotail.loop
ngspice -b loop1.sp > loop1.log 2>&1
ngspice -b loop2.sp > loop2.log 2>&1
ngspice -b step.sp > step.log 2>&1
```

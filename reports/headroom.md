<!-- written by make headroom (python -m isotail.headroom); edits are overwritten -->

# Headroom of stscl_mux2, plain and with shifted select inputs

The plain form (`build/wells/stscl_mux2.spice`) and the shifted form (`build/headroom/wells/stscl_mux2_shift.spice`) are simulated in ngspice on their extracted netlists with well capacitance, each biased by stscl_rbias on a supply of its own, with the levels and fixture that the sign-off configuration gives stscl_mux2. The input slew of each corner is the mean output transition of a probe edge of A0 on the plain form (S low, 100 ns, 2 fF), and the load on both outputs of both forms is the larger input capacitance of A0 and A0_N of the plain form at that slew, as isotail char takes them.

The delay from S is taken in both side states (A0 = 0 with A1 = 1, and the reverse) with S rising and falling, on both outputs, each between the levels it settles at, and every row gives the largest. The static rows come from the operating points of all 8 input states. The swing is the smallest difference between an output's high and low levels, and nn is fitted as the swing bench fits it, on a lone data pair device at the VDS and VSB of the one that pulls Y_N low (S = 0, A0 = 1, A1 = 0). The gain is the slope of Y - Y_N against S - S_N at the middle of S's levels.

At typ the probe's delay is 4.009 us and its output transition, the slew, 5.910 us (build/headroom/typ/probe). The load is 2.614 fF, with A0 at 2.604 fF and A0_N at 2.614 fF (build/headroom/typ/capacitance).
At slow the probe's delay is 4.057 us and its output transition, the slew, 5.943 us (build/headroom/slow/probe). The load is 2.583 fF, with A0 at 2.572 fF and A0_N at 2.583 fF (build/headroom/slow/capacitance).

| figure | corner | plain | shifted | run of plain | run of shifted |
|---|---|---|---|---|---|
| delay from S, output rising (us) | typ | 4.591 | 4.947 | build/headroom/typ/plain/delay | build/headroom/typ/shifted/delay |
| delay from S, output rising (us) | slow | 4.661 | 5.036 | build/headroom/slow/plain/delay | build/headroom/slow/shifted/delay |
| delay from S, output falling (us) | typ | 4.054 | 4.662 | build/headroom/typ/plain/delay | build/headroom/typ/shifted/delay |
| delay from S, output falling (us) | slow | 3.539 | 4.089 | build/headroom/slow/plain/delay | build/headroom/slow/shifted/delay |
| delay from S, the larger (us) | typ | 4.591 | 4.947 | build/headroom/typ/plain/delay | build/headroom/typ/shifted/delay |
| delay from S, the larger (us) | slow | 4.661 | 5.036 | build/headroom/slow/plain/delay | build/headroom/slow/shifted/delay |
| swing of Y (mV) | typ | 288.1 | 282.1 | build/headroom/typ/plain/static | build/headroom/typ/shifted/static |
| swing of Y (mV) | slow | 289.9 | 287.4 | build/headroom/slow/plain/static | build/headroom/slow/shifted/static |
| swing of Y_N (mV) | typ | 288.1 | 282.1 | build/headroom/typ/plain/static | build/headroom/typ/shifted/static |
| swing of Y_N (mV) | slow | 289.9 | 287.4 | build/headroom/slow/plain/static | build/headroom/slow/shifted/static |
| nn of the on-side data device | typ | 1.356 | 1.356 | build/headroom/typ/plain/nn | build/headroom/typ/shifted/nn |
| nn of the on-side data device | slow | 1.218 | 1.218 | build/headroom/slow/plain/nn | build/headroom/slow/shifted/nn |
| 4 nn UT (mV) | typ | 139.4 | 139.4 | build/headroom/typ/plain/nn | build/headroom/typ/shifted/nn |
| 4 nn UT (mV) | slow | 167.2 | 167.2 | build/headroom/slow/plain/nn | build/headroom/slow/shifted/nn |
| smaller swing less 4 nn UT (mV) | typ | 148.7 | 142.7 | build/headroom/typ/plain/static and build/headroom/typ/plain/nn | build/headroom/typ/shifted/static and build/headroom/typ/shifted/nn |
| smaller swing less 4 nn UT (mV) | slow | 122.7 | 120.3 | build/headroom/slow/plain/static and build/headroom/slow/plain/nn | build/headroom/slow/shifted/static and build/headroom/slow/shifted/nn |
| outputs at the function's levels in all 8 states | typ | yes | yes | build/headroom/typ/plain/static | build/headroom/typ/shifted/static |
| outputs at the function's levels in all 8 states | slow | yes | yes | build/headroom/slow/plain/static | build/headroom/slow/shifted/static |
| gain at the switching point, the smaller side | typ | 3.914 | 3.532 | build/headroom/typ/plain/gain | build/headroom/typ/shifted/gain |
| gain at the switching point, the smaller side | slow | 3.163 | 2.845 | build/headroom/slow/plain/gain | build/headroom/slow/shifted/gain |
| VDS of the select pair's on-side device, least (mV) | typ | 16.8 | 210.9 | build/headroom/typ/plain/static | build/headroom/typ/shifted/static |
| VDS of the select pair's on-side device, least (mV) | slow | 11.0 | 139.0 | build/headroom/slow/plain/static | build/headroom/slow/shifted/static |
| VDS of the tail, least (mV) | typ | 856.9 | 665.4 | build/headroom/typ/plain/static | build/headroom/typ/shifted/static |
| VDS of the tail, least (mV) | slow | 760.4 | 634.4 | build/headroom/slow/plain/static | build/headroom/slow/shifted/static |
| supply current, largest (nA) | typ | 0.949 | 2.792 | build/headroom/typ/plain/static | build/headroom/typ/shifted/static |
| supply current, largest (nA) | slow | 1.038 | 3.081 | build/headroom/slow/plain/static | build/headroom/slow/shifted/static |
| follower shift of the high select level, least (mV) | typ | none | 257.5 | none | build/headroom/typ/shifted/static |
| follower shift of the high select level, least (mV) | slow | none | 204.6 | none | build/headroom/slow/shifted/static |
| follower shift of the low select level, least (mV) | typ | none | 216.7 | none | build/headroom/typ/shifted/static |
| follower shift of the low select level, least (mV) | slow | none | 157.6 | none | build/headroom/slow/shifted/static |

## Decision

The shift is kept only if the plain form misses the swing row, fails logic, or is more than 1.5 times slower from S than the shifted form, at either corner.

| condition | held | figure |
|---|---|---|
| swing | no | the plain form's smallest swing less 4 nn UT is +122.7 mV at slow |
| logic | no | the plain form's outputs settle at the function's levels in every static state at typ and slow |
| delay | no | the plain form's delay from S is at most 0.928 times the shifted form's (at typ), against 1.5 |

The library keeps `stscl_mux2`, because no condition held.

## Runs

20 ngspice runs (24 transients), one thread each and two at a time, each in its own folder under build/headroom/, took 0.47 CPU minutes.

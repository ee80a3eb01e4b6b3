"""STSCL 2:1 multiplexer whose select pair is driven through NMOS source followers, a level shift down."""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, LV_NMOS, LV_PMOS, IhpMosHvParams, IhpMosParams

# W and L are in micrometres, the unit ihp-hdl21 takes.

# pairs, the buffer's size
PAIR = IhpMosParams(w=0.8, l=0.13, ng=2)

# tails
TAIL = IhpMosHvParams(w=0.3, l=1.0)

# loads
LOAD = IhpMosParams(w=0.15, l=1.0)

# Followers are 0.3/0.26 um, at the tail's width. On the extracted cell they shift the high select level down by
# 0.26 V at typ and 0.21 V at slow, which leaves the select pair's on-side device 211 and 139 mV of VDS. In a DC
# probe of the schematic with the replica bias, a 0.13 um follower shifted 0.33 V at typ and took the tail node
# down to 0.61 V, and a 0.5 um one shifted only 0.17 V at slow, because longer devices of this kit have the lower
# threshold.
FOLLOWER = IhpMosParams(w=0.3, l=0.26)


@h.module
class stscl_mux2_shift:
    A0, A0_N, A1, A1_N, S, S_N = h.Inputs(6)
    Y, Y_N = h.Outputs(2)
    VBN, VBP = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    T, T0, T1, SL, SL_N = h.Signals(5)

    # select followers, each on a tail of its own
    MF = LV_NMOS(FOLLOWER)(d=VDD, g=S, s=SL, b=VSS)
    MFN = LV_NMOS(FOLLOWER)(d=VDD, g=S_N, s=SL_N, b=VSS)
    MTF = HV_NMOS(TAIL)(d=SL, g=VBN, s=VSS, b=VSS)
    MTFN = HV_NMOS(TAIL)(d=SL_N, g=VBN, s=VSS, b=VSS)

    # select pair on the shifted levels: SL high steers the tail current into the A1 pair
    MS = LV_NMOS(PAIR)(d=T1, g=SL, s=T, b=VSS)
    MSN = LV_NMOS(PAIR)(d=T0, g=SL_N, s=T, b=VSS)

    # data pairs on the select pair's drains
    MA0 = LV_NMOS(PAIR)(d=Y_N, g=A0, s=T0, b=VSS)
    MA0N = LV_NMOS(PAIR)(d=Y, g=A0_N, s=T0, b=VSS)
    MA1 = LV_NMOS(PAIR)(d=Y_N, g=A1, s=T1, b=VSS)
    MA1N = LV_NMOS(PAIR)(d=Y, g=A1_N, s=T1, b=VSS)

    MT = HV_NMOS(TAIL)(d=T, g=VBN, s=VSS, b=VSS)
    MLN = LV_PMOS(LOAD)(d=Y_N, g=VBP, s=VDD, b=Y_N)
    MLP = LV_PMOS(LOAD)(d=Y, g=VBP, s=VDD, b=Y)

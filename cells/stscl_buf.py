"""STSCL buffer: NMOS pair on a thick-oxide tail, PMOS loads with bulk tied to drain."""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, LV_NMOS, LV_PMOS, IhpMosHvParams, IhpMosParams

# W and L are in micrometres, the unit ihp-hdl21 takes.

# input pair
PAIR_W = 0.8
PAIR_L = 0.13
PAIR_NG = 2

# tail
TAIL_W = 0.3
TAIL_L = 1.0

# loads
LOAD_W = 0.15
LOAD_L = 1.0


@h.module
class stscl_buf:
    A, A_N = h.Inputs(2)
    Y, Y_N = h.Outputs(2)
    VBN, VBP = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    T = h.Signal()

    MA = LV_NMOS(IhpMosParams(w=PAIR_W, l=PAIR_L, ng=PAIR_NG))(d=Y_N, g=A, s=T, b=VSS)
    MB = LV_NMOS(IhpMosParams(w=PAIR_W, l=PAIR_L, ng=PAIR_NG))(d=Y, g=A_N, s=T, b=VSS)
    MT = HV_NMOS(IhpMosHvParams(w=TAIL_W, l=TAIL_L))(d=T, g=VBN, s=VSS, b=VSS)
    MLN = LV_PMOS(IhpMosParams(w=LOAD_W, l=LOAD_L))(d=Y_N, g=VBP, s=VDD, b=Y_N)
    MLP = LV_PMOS(IhpMosParams(w=LOAD_W, l=LOAD_L))(d=Y, g=VBP, s=VDD, b=Y)

"""Deliberate test variant of cells/stscl_buf.py with one planted difference: MLP is left out."""

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

# W and L are in micrometres, the unit ihp-hdl21 takes.

# input pair
PAIR_W = 0.8
PAIR_L = 0.13
PAIR_NG = 2

# tail
TAIL_W = 0.4
TAIL_L = 1.0
TAIL_NG = 1

# loads
LOAD_W = 0.4
LOAD_L = 0.5
LOAD_NG = 1

STICK = {
    "lower_nmos": ["MT.0:SD", "|", "MA.0:DS", "MB.0:SD", "MB.1:DS", "MA.1:SD"],
    "lower_load": ["MLN.0:SD"],
    "upper_load": ["MLP.0:SD"],
    "upper_nmos": [],
}


@h.module
class fallback_stscl_buf_missing:
    A, A_N = h.Inputs(2)
    Y, Y_N = h.Outputs(2)
    VBN, VBP = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    T = h.Signal()

    MA = LV_NMOS(IhpMosParams(w=PAIR_W, l=PAIR_L, ng=PAIR_NG))(d=Y_N, g=A, s=T, b=VSS)
    MB = LV_NMOS(IhpMosParams(w=PAIR_W, l=PAIR_L, ng=PAIR_NG))(d=Y, g=A_N, s=T, b=VSS)
    MT = LV_NMOS(IhpMosParams(w=TAIL_W, l=TAIL_L, ng=TAIL_NG))(d=T, g=VBN, s=VSS, b=VSS)
    MLN = LV_PMOS(IhpMosParams(w=LOAD_W, l=LOAD_L, ng=LOAD_NG))(d=Y_N, g=VBP, s=VDD, b=Y_N)

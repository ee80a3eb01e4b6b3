"""STSCL replica bias: VBP from a copy load at IREF, VBN from a replica gate, both held at VREF."""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, LV_NMOS, LV_PMOS, IhpMosHvParams, IhpMosParams

# W and L are in micrometres, the unit ihp-hdl21 takes.

# copies of the buffer's devices
LOAD = IhpMosParams(w=0.15, l=1.0)
PAIR = IhpMosParams(w=0.8, l=0.13, ng=2)
TAIL = IhpMosHvParams(w=0.3, l=1.0)

# amplifier devices
UNIT = IhpMosHvParams(w=0.3, l=1.0)
DOUBLE = IhpMosHvParams(w=0.6, l=1.0, ng=2)
# half a unit: 0.50 (typ) to 0.52 (slow) of its current at the sink's bias
HALF = IhpMosHvParams(w=0.3, l=6.0)
SHORT_INPUT = IhpMosHvParams(w=0.3, l=0.5)
LONG_PULLUP = IhpMosParams(w=0.15, l=14.0)
MIRROR = IhpMosParams(w=0.15, l=0.5)
CAPACITOR = IhpMosParams(w=0.8, l=1.5, ng=2)
THICK_CAPACITOR = IhpMosHvParams(w=0.6, l=6.0, ng=2)

# tie devices
TIE_PULLUP = IhpMosParams(w=0.15, l=0.13)
TIE_DIODE = IhpMosParams(w=0.3, l=0.13)


@h.module
class stscl_rbias:
    IREF, VREF = h.Inputs(2)
    VBN, VBP = h.Outputs(2)
    VDD, VSS = h.Inouts(2)
    S1, VBA, OUTR, TR, S3, X5, HI, LO = h.Signals(8)

    # loop 1: the copy load carries IREF, amplifier A1 drives VBP until IREF sits at VREF
    LC = LV_PMOS(LOAD)(d=IREF, g=VBP, s=VDD, b=IREF)
    M1 = HV_NMOS(SHORT_INPUT)(d=VDD, g=IREF, s=S1, b=VSS)
    M2 = HV_NMOS(SHORT_INPUT)(d=VBP, g=VREF, s=S1, b=VSS)
    T1 = HV_NMOS(DOUBLE)(d=S1, g=VBA, s=VSS, b=VSS)
    P2 = LV_PMOS(LONG_PULLUP)(d=VBP, g=VREF, s=VDD, b=VDD)
    NSB = HV_NMOS(UNIT)(d=VBP, g=VBA, s=VSS, b=VSS)
    # thick oxide: no gate leakage at VBP
    C1 = HV_NMOS(THICK_CAPACITOR)(d=VSS, g=VBP, s=VSS, b=VSS)

    # amplifier bias, on as soon as the supply is up: VSG of PB is VSW
    PB = LV_PMOS(LONG_PULLUP)(d=VBA, g=VREF, s=VDD, b=VDD)
    NB = HV_NMOS(DOUBLE)(d=VBA, g=VBA, s=VSS, b=VSS)

    # loop 2: the replica gate, amplifier A2 drives VBN until OUTR sits at the copy load's drain
    LR = LV_PMOS(LOAD)(d=OUTR, g=VBP, s=VDD, b=OUTR)
    MR = LV_NMOS(PAIR)(d=OUTR, g=HI, s=TR, b=VSS)
    TRT = HV_NMOS(TAIL)(d=TR, g=VBN, s=VSS, b=VSS)
    M3 = HV_NMOS(UNIT)(d=VDD, g=IREF, s=S3, b=VSS)
    M4 = HV_NMOS(UNIT)(d=X5, g=OUTR, s=S3, b=VSS)
    # one unit, so that loop 2 is slower than loop 1
    T3 = HV_NMOS(UNIT)(d=S3, g=VBA, s=VSS, b=VSS)
    P5 = LV_PMOS(MIRROR)(d=X5, g=X5, s=VDD, b=VDD)
    P6 = LV_PMOS(MIRROR)(d=VBN, g=X5, s=VDD, b=VDD)
    NS = HV_NMOS(HALF)(d=VBN, g=VBA, s=VSS, b=VSS)
    C2 = LV_NMOS(CAPACITOR)(d=VSS, g=VBN, s=VSS, b=VSS)

    # MR's gate is held at VDD by the tie PT, whose gate sits on the diode NT. Wired straight to VDD, the gate
    # would collect a block's whole supply grid and break the kit's antenna rule.
    PT = LV_PMOS(TIE_PULLUP)(d=HI, g=LO, s=VDD, b=VDD)
    NT = LV_NMOS(TIE_DIODE)(d=LO, g=LO, s=VSS, b=VSS)

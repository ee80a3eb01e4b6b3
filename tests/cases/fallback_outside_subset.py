"""Test cell that declares a port with h.Port, which the fallback netlist classes do not offer."""

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, IhpMosParams


@h.module
class fallback_outside_subset:
    A = h.Port()
    VSS = h.Inout()

    MA = LV_NMOS(IhpMosParams())(d=A, g=A, s=VSS, b=VSS)

"""Cell file of two thick-oxide transistors, one sized and one at the kit's defaults."""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, IhpMosHvParams


@h.module
class netlist_hv_cell:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)

    MA = HV_NMOS(IhpMosHvParams(w=0.3, l=1.0, ng=1))(d=Y, g=A, s=VSS, b=VSS)
    MB = HV_PMOS(IhpMosHvParams())(d=Y, g=A, s=VDD, b=VDD)

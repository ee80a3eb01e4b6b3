* the shifted mux as its schematic, for tests that run without a build
.subckt stscl_mux2_shift A0 A0_N A1 A1_N S S_N Y Y_N VBN VBP VDD VSS
XMF VDD S SL VSS sg13_lv_nmos w=300n l=260n ng=1 m=1
XMFN VDD S_N SL_N VSS sg13_lv_nmos w=300n l=260n ng=1 m=1
XMTF SL VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMTFN SL_N VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMS T1 SL T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSN T0 SL_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMA0 Y_N A0 T0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMA0N Y A0_N T0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMA1 Y_N A1 T1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMA1N Y A1_N T1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMT T VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMLN Y_N VBP VDD Y_N sg13_lv_pmos w=150n l=1u ng=1 m=1
XMLP Y VBP VDD Y sg13_lv_pmos w=150n l=1u ng=1 m=1
.ends

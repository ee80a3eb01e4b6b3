* the shifted mux with its select pins left out of the port list
.subckt stscl_mux2_shift A0 A0_N A1 A1_N Y Y_N VBN VBP VDD VSS
XMA0 Y_N A0 T0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMA0N Y A0_N T0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMT T0 VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
.ends

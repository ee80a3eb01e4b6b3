* stscl_dff1 rising-edge master-slave flip-flop
* Placement input written by hand for the flip-flop area budget, not a library cell.
.subckt stscl_dff1 D D_N CK CK_N Q Q_N VBN VBP VDD VSS
* clock shifter
XMFA VDD CK CKS VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMFB VDD CK_N CKS_N VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMTFA CKS VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMTFB CKS_N VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
* master, transparent while CK low
XMT1 T1 VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMC1A CH1 CKS T1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMC1B CL1 CKS_N T1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDA M_N D CL1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDB M D_N CL1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHA M_N M CH1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHB M M_N CH1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLM M VBP VDD M sg13_lv_pmos w=150n l=1u ng=1 m=1
XMLM_N M_N VBP VDD M_N sg13_lv_pmos w=150n l=1u ng=1 m=1
* slave, transparent while CK high
XMT2 T2 VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMC2A CH2 CKS T2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMC2B CL2 CKS_N T2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSA Q_N M CH2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSB Q M_N CH2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKA Q_N Q CL2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKB Q Q_N CL2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLQ Q VBP VDD Q sg13_lv_pmos w=150n l=1u ng=1 m=1
XMLQ_N Q_N VBP VDD Q_N sg13_lv_pmos w=150n l=1u ng=1 m=1
.ends

* stscl_dff4 four rising-edge master-slave flip-flops on one tail
* Placement input written by hand for the flip-flop area budget, not a library cell.
.subckt stscl_dff4 D0 D0_N D1 D1_N D2 D2_N D3 D3_N CK CK_N Q0 Q0_N Q1 Q1_N Q2 Q2_N Q3 Q3_N VBN VBP VDD VSS
* clock shifter
XMFA VDD CK CKS VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMFB VDD CK_N CKS_N VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMTFA CKS VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMTFB CKS_N VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
* shared tail and one clock pair per latch; one clock pair shared by every latch let the latches disturb each other in an ngspice probe
XMT T VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
* bit 0, loads sized for ISS/8
XMCAM0 CHM0 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBM0 CLM0 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCAS0 CHS0 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBS0 CLS0 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDA0 M0_N D0 CLM0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDB0 M0 D0_N CLM0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHA0 M0_N M0 CHM0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHB0 M0 M0_N CHM0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLM0 M0 VBP VDD M0 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLM0_N M0_N VBP VDD M0_N sg13_lv_pmos w=150n l=10u ng=1 m=1
XMSA0 Q0_N M0 CHS0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSB0 Q0 M0_N CHS0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKA0 Q0_N Q0 CLS0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKB0 Q0 Q0_N CLS0 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLQ0 Q0 VBP VDD Q0 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLQ0_N Q0_N VBP VDD Q0_N sg13_lv_pmos w=150n l=10u ng=1 m=1
* bit 1, loads sized for ISS/8
XMCAM1 CHM1 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBM1 CLM1 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCAS1 CHS1 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBS1 CLS1 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDA1 M1_N D1 CLM1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDB1 M1 D1_N CLM1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHA1 M1_N M1 CHM1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHB1 M1 M1_N CHM1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLM1 M1 VBP VDD M1 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLM1_N M1_N VBP VDD M1_N sg13_lv_pmos w=150n l=10u ng=1 m=1
XMSA1 Q1_N M1 CHS1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSB1 Q1 M1_N CHS1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKA1 Q1_N Q1 CLS1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKB1 Q1 Q1_N CLS1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLQ1 Q1 VBP VDD Q1 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLQ1_N Q1_N VBP VDD Q1_N sg13_lv_pmos w=150n l=10u ng=1 m=1
* bit 2, loads sized for ISS/8
XMCAM2 CHM2 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBM2 CLM2 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCAS2 CHS2 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBS2 CLS2 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDA2 M2_N D2 CLM2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDB2 M2 D2_N CLM2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHA2 M2_N M2 CHM2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHB2 M2 M2_N CHM2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLM2 M2 VBP VDD M2 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLM2_N M2_N VBP VDD M2_N sg13_lv_pmos w=150n l=10u ng=1 m=1
XMSA2 Q2_N M2 CHS2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSB2 Q2 M2_N CHS2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKA2 Q2_N Q2 CLS2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKB2 Q2 Q2_N CLS2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLQ2 Q2 VBP VDD Q2 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLQ2_N Q2_N VBP VDD Q2_N sg13_lv_pmos w=150n l=10u ng=1 m=1
* bit 3, loads sized for ISS/8
XMCAM3 CHM3 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBM3 CLM3 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCAS3 CHS3 CKS T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCBS3 CLS3 CKS_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDA3 M3_N D3 CLM3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMDB3 M3 D3_N CLM3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHA3 M3_N M3 CHM3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMHB3 M3 M3_N CHM3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLM3 M3 VBP VDD M3 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLM3_N M3_N VBP VDD M3_N sg13_lv_pmos w=150n l=10u ng=1 m=1
XMSA3 Q3_N M3 CHS3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMSB3 Q3 M3_N CHS3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKA3 Q3_N Q3 CLS3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMKB3 Q3 Q3_N CLS3 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMLQ3 Q3 VBP VDD Q3 sg13_lv_pmos w=150n l=10u ng=1 m=1
XMLQ3_N Q3_N VBP VDD Q3_N sg13_lv_pmos w=150n l=10u ng=1 m=1
.ends

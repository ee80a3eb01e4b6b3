* hand-written case: a three-input AND gate as three stacked levels of pairs, each pair's source on the true
* drain of the pair below; the complement drains go straight to Y_N
.subckt stick_and3 A A_N B B_N C C_N Y Y_N VBN VBP VDD VSS
XMC N2 C T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMCN Y_N C_N T VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMB N1 B N2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMBN Y_N B_N N2 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMA Y A N1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMAN Y_N A_N N1 VSS sg13_lv_nmos w=800n l=130n ng=2 m=1
XMT T VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMLN Y_N VBP VDD Y_N sg13_lv_pmos w=150n l=1u ng=1 m=1
XMLP Y VBP VDD Y sg13_lv_pmos w=150n l=1u ng=1 m=1
.ends

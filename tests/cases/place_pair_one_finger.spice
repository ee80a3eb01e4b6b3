* a differential pair drawn with one finger per device, which cannot be placed in ABBA order
.subckt place_pair_one_finger A A_N Y Y_N VBN VBP VDD VSS
XMA Y_N A T VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XMB Y A_N T VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XMT T VBN VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
.ends

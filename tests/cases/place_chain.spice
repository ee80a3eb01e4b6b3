* ten thin NMOS devices in series, offered out of order; they share diffusions only in chain order
.subckt place_chain G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 N0 N10 VDD VSS
XM7 N8 G7 N7 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM2 N3 G2 N2 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM9 N10 G9 N9 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM0 N1 G0 N0 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM5 N6 G5 N5 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM3 N4 G3 N3 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM8 N9 G8 N8 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM1 N2 G1 N1 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM6 N7 G6 N6 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
XM4 N5 G4 N4 VSS sg13_lv_nmos w=400n l=130n ng=1 m=1
.ends

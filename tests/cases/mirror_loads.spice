* two loads of one stage and nothing else, so that Y and Y_N have mirrored terminals
.subckt mirror_loads Y Y_N VBN VBP VDD VSS
XMLP Y VBP VDD Y sg13_lv_pmos w=150n l=1u ng=1 m=1
XMLN Y_N VBP VDD Y_N sg13_lv_pmos w=150n l=1u ng=1 m=1
.ends

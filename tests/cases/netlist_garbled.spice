* a parameter without its value
.subckt garbled A Y VSS
XMA Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=2 m=1
XMB Y A VSS VSS sg13_lv_nmos
+ w= l=130n ng=2 m=1
.ends

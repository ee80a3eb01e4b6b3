* a transistor with three terminals
.subckt terminal_count A Y VSS
XMA Y A VSS sg13_lv_nmos w=1u l=130n ng=2 m=1
.ends

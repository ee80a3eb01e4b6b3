* a width whose unit is not a SPICE scale suffix
.subckt unit_form A Y VSS
XMA Y A VSS VSS sg13_lv_nmos w=1um l=130n ng=2 m=1
.ends

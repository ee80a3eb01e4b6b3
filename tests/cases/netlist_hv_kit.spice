* thick-oxide transistors in the form of the kit's standard cells
.subckt netlist_hv_cell Y A VDD VSS
XMA Y A VSS VSS sg13_hv_nmos w=300n l=1u ng=1 m=1
XMB Y A VDD VDD sg13_hv_pmos w=350n l=450n ng=1 m=1
.ends

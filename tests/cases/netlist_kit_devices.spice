* kit transistors in the form of the kit's standard cells
.subckt kit_devices Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP0 Y A VDD VDD
+ sg13_lv_pmos w=500n l=0.5u ng=1 m=2
.ends

* stscl_buf, extracted by Magic
.subckt stscl_buf A A_N Y Y_N VBN VBP VDD VSS
X0 t A_N Y VSS sg13_lv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.13u pre_layout=0
X1 t VBN VSS VSS sg13_hv_nmos ad=0.1245p pd=1.43u as=0.1245p ps=1.43u w=0.3u l=1u pre_layout=0
X2 VDD VBP Y Y sg13_lv_pmos ad=0.10725p pd=1.43u as=0.10725p ps=1.43u w=0.15u l=1u pre_layout=0
X3 t A Y_N VSS sg13_lv_nmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X4 Y_N A t VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u pre_layout=0
X5 VDD VBP Y_N Y_N sg13_lv_pmos ad=0.10725p pd=1.43u as=0.10725p ps=1.43u w=0.15u l=1u pre_layout=0
X6 Y A_N t VSS sg13_lv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.13u pre_layout=0
Cw0 A A_N 1.5611e-16
Cw1 A VBN 1.3114e-16
Cw2 A VBP 2.063e-17
Cw3 A VDD 4.29e-18
Cw4 A VSS 2.9299e-16
Cw5 A Y 1.1876e-16
Cw6 A Y_N 2.136e-16
Cw7 A t 1.2214e-16
Cw8 A_N VBN 2
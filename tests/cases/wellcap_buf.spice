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
Cw8 A_N VBN 2.129e-17
Cw9 A_N VBP 5.31e-18
Cw10 A_N VDD 1.061e-17
Cw11 A_N VSS 2.8431e-16
Cw12 A_N Y 4.259e-17
Cw13 A_N Y_N 1.0197e-16
Cw14 A_N t 2.064e-17
Cw15 VBN VBP 2.1216e-16
Cw16 VBN VDD 4.197e-17
Cw17 VBN VSS 2.0297e-15
Cw18 VBN Y 3.671e-17
Cw19 VBN Y_N 6.062e-17
Cw20 VBN t 3.301e-16
Cw21 VBP VDD 5.5777e-16
Cw22 VBP VSS 7.4059e-16
Cw23 VBP Y 2.2884e-16
Cw24 VBP Y_N 3.5026e-16
Cw25 VBP t 6.134e-17
Cw26 VDD VSS 6.0208e-16
Cw27 VDD Y 1.8671e-16
Cw28 VDD Y_N 8.407e-17
Cw29 VDD t 2.342e-17
Cw30 VSS Y 3.4108e-16
Cw31 VSS Y_N 1.9257e-16
Cw32 VSS t 6.9211e-16
Cw33 Y Y_N 1.946e-16
Cw34 Y t 9.486e-17
Cw35 Y_N t 1.6979e-16
.ends stscl_buf

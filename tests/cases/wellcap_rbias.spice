* stscl_rbias, extracted by Magic
.subckt stscl_rbias IREF VREF VBN VBP VDD VSS
X0 VDD IREF s1 VSS sg13_hv_nmos ad=0.123p pd=1.42u as=78.74999f ps=0.825u w=0.3u l=0.5u pre_layout=0
X1 s1 vba VSS VSS sg13_hv_nmos ad=78.74999f pd=0.825u as=79.5f ps=0.83u w=0.3u l=1u pre_layout=0
X2 VBN vba VSS VSS sg13_hv_nmos ad=0.1245p pd=1.43u as=79.5f ps=0.83u w=0.3u l=1u pre_layout=0
X3 VDD VBP outr outr sg13_lv_pmos ad=0.10725p pd=1.43u as=0.10725p ps=1.43u w=0.15u l=1u pre_layout=0
X4 VSS vba s3 VSS sg13_hv_nmos ad=79.5f pd=0.83u as=79.5f ps=0.83u w=0.3u l=1u pre_layout=0
X5 VDD x5 x5 VDD sg13_lv_pmos ad=0.1065p pd=1.42u as=0.1065p ps=1.42u w=0.15u l=0.5u pre_layout=0
X6 s3 IREF VDD VSS sg13_hv_nmos ad=79.5f pd=0.83u as=0.1245p ps=1.43u w=0.3u l=1u pre_layout=0
X7 s3 vba VSS VSS sg13_hv_nmos ad=0.1245p pd=1.43u as=79.5f ps=0.83u w=0.3u l=1u pre_layout=0
X8 VSS vba vba VSS sg13_hv_nmos ad=79.5f pd=0.83u as=0.1245p ps=1.43u w=0.3u l=1u pre_layout=0
X9 VDD VREF VBP VDD sg13_lv_pmos ad=0.12675p pd=1.69u as=0.12675p ps=1.69u w=0.15u l=14u pre_layout=0
X10 vba vba VSS VSS sg13_hv_nmos ad=0.1245p pd=1.43u as=79.5f ps=0.83u w=0.3u l=1u pre_layout=0
X11 s3 outr x5 VSS sg13_hv_nmos ad=0.1245p pd=1.43u as=0.1245p ps=1.43u w=0.3u l=1u pre_layout=0
X12 VSS VBN tr VSS sg13_hv_nmos ad=0.1245p pd=1.43u as=0.1245p ps=1.43u w=0.3u l=1u pre_layout=0
X13 VDD VBP IREF IREF sg13_lv_pmos ad=0.10725p pd=1.43u as=0.10725p ps=1.43u w=0.15u l=1u pre_layout=0
X14 VSS VBN VSS VSS sg13_lv_nmos ad=0.168p pd=1.64u as=27.2752p ps=0.13438m w=0.4u l=1.5u pre_layout=0
X15 VSS VBN VSS VSS sg13_lv_nmos ad=0.108p pd=0.94u as=0 ps=0 w=0.4u l=1.5u pre_layout=0
X16 VDD x5 VBN VDD sg13_lv_pmos ad=0.1065p pd=1.42u as=0.1065p ps=1.42u w=0.15u l=0.5u pre_layout=0
X17 s1 VREF VBP VSS sg13_hv_nmos ad=78.74999f pd=0.825u as=0.123p ps=1.42u w=0.3u l=0.5u pre_layout=0
X18 VSS vba s1 VSS sg13_hv_nmos ad=79.5f pd=0.83u as=78.74999f ps=0.825u w=0.3u l=1u pre_layout=0
X19 tr VDD outr VSS sg13_lv_nmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X20 VDD VREF vba VDD sg13_lv_pmos ad=0.12675p pd=1.69u as=0.12675p ps=1.69u w=0.15u l=14u pre_layout=0
X21 VSS vba VBP VSS sg13_hv_nmos ad=79.5f pd=0.83u as=0.1245p ps=1.43u w=0.3u l=1u pre_layout=0
X22 outr VDD tr VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u pre_layout=0
Cw0 IREF VBN 2.0933e-16
Cw1 IREF VBP 1.4289e-16
Cw2 IREF VDD 2.2694e-16
Cw3 IREF VREF 1.44e-18
Cw4 IREF VSS 4.3656e-16
Cw5 IREF outr 4.653e-17
Cw6 IREF s1 4.446e-17
Cw7 IREF s3 5.881e-17
Cw8 IREF vba 4.9431e-16
Cw9 IREF x5 7.76e-18
Cw10 VBN VBP 1.01945e-15
Cw11 VBN VDD 2.2284e-16
Cw12 VBN VREF 1.7482e-16
Cw13 VBN VSS 5.97641e-15
Cw14 VBN outr 4.1828e-16
Cw15 VBN s1 3.509e-17
Cw16 VBN s3 5.0118e-16
Cw17 VBN tr 1.4326e-16
Cw18 VBN vba 4.1617e-16
Cw19 VBN x5 1.6825e-16
Cw20 VBP VDD 1.82897e-15
Cw21 VBP VREF 4.3893e-16
Cw22 VBP VSS 1.81702e-15
Cw23 VBP outr 5.7626e-16
Cw24 VBP s1 1.63e-17
Cw25 VBP s3 7.39e-18
Cw26 VBP tr 6.077e-17
Cw27 VBP vba 5.9717e-16
Cw28 VBP x5 1.4262e-16
Cw29 VDD VREF 2.34191e-15
Cw30 VDD VSS 2.39895e-15
Cw31 VDD outr 6.9519e-16
Cw32 VDD s1 1.592e-17
Cw33 VDD s3 1.615e-17
Cw34 VDD tr 6.0289e-16
Cw35 VDD vba 4.7121e-16
Cw36 VDD x5 5.7981e-16
Cw37 VREF VSS 2.01509e-15
Cw38 VREF outr 2.97e-18
Cw39 VREF s1 5.283e-17
Cw40 VREF vba 4.0624e-16
Cw41 VSS outr 8.1937e-16
Cw42 VSS s1 2.1164e-16
Cw43 VSS s3 2.6063e-16
Cw44 VSS tr 3.8294e-16
Cw45 VSS vba 2.72275e-15
Cw46 VSS x5 3.9705e-16
Cw47 outr s3 7.1419e-16
Cw48 outr tr 1.2608e-16
Cw49 outr vba 4.501e-17
Cw50 outr x5 3.8708e-16
Cw51 s1 vba 5.0761e-16
Cw52 s3 vba 2.0663e-16
Cw53 s3 x5 8.341e-17
Cw54 tr x5 1.225e-17
.ends stscl_rbias

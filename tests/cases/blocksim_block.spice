* stscl_ring, extracted by Magic
.subckt stscl_ring Y Y_N VDD VSS
X0 Y A xu0_t VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 Y VSS 2e-15
Cw1 Y Y_N 0.5f
Cw2 Y_N VSS 1.5e-15
Cw3 xu0_outr VSS 1f
.ends stscl_ring

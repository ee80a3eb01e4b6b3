* a transistor named like the kit's that is no model of the kit
.subckt unknown_kit_model A Y VSS
XMA Y A VSS VSS sg13_hv_nmos w=1u l=450n ng=1 m=1
XMB Y A VSS VSS sg13_xx_nmos w=1u l=450n ng=1 m=1
.ends

# Planted case: a flow script that reads and links the block but writes nothing.
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
foreach lef $::env(ISOTAIL_LEFS) {
    read_lef $lef
}
read_verilog $::env(ISOTAIL_NETLIST)
link_design $::env(ISOTAIL_TOP)

* a transistor line that lost its model name
.subckt place_garbled A Y VDD VSS
XMA Y A VSS VSS w=400n l=130n ng=1 m=1
.ends

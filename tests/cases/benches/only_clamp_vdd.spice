* a netlist that lacks clamp_esdbus

.subckt clamp_vdd VDD VDD_ESD VSS
rbig VDD VSS 1
.ends clamp_vdd

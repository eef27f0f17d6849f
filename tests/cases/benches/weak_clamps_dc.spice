* fake clamps for the clamp bench that never reach 1.33 A below 5 V

.subckt clamp_vdd VDD VDD_ESD VSS
rbig VDD VSS 10
rhold RC VSS 1meg
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rbig VDD_ESD VSS 10
rhold RC VSS 1meg
.ends clamp_esdbus

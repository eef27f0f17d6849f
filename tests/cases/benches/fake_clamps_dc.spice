* fake clamps for the clamp bench: plain resistors
* clamp_vdd reads 3.01 V at 1.33 A, clamp_esdbus 2.99 V

.subckt clamp_vdd VDD VDD_ESD VSS
rbig VDD VSS 2.263158
rhold RC VSS 1meg
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rbig VDD_ESD VSS 2.248120
rhold RC VSS 1meg
.ends clamp_esdbus

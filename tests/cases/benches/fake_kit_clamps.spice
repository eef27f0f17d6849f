* fake clamps for the kit comparison: 2 ohm, 2.5 ohm and 10 ohm across the rails

.subckt clamp_vdd VDD VDD_ESD VSS
rbig VDD VSS 2
rhold RC VSS 1meg
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rbig VDD_ESD VSS 2.5
rhold RC VSS 1meg
.ends clamp_esdbus

.subckt sg13g2_IOPadIOVdd vss vdd iovss iovdd
rbig iovdd iovss 10
rhold res_cap iovss 1meg
.ends sg13g2_IOPadIOVdd

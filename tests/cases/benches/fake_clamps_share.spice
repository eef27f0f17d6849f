* fake clamps for the share of clamp_esdbus: 1 ohm across clamp_esdbus and 3 ohm from VDD_ESD
* to VSS inside clamp_vdd, so that the two split the positive discharge by their resistance

.subckt clamp_vdd VDD VDD_ESD VSS
rbig VDD_ESD VSS 3
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rbig VDD_ESD VSS 1
vgate GATE VSS 0
.ends clamp_esdbus

* the fake clamps of test 1 without the pad

.subckt clamp_vdd VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_esdbus

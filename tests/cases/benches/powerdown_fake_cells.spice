* fake pad and clamps for power-down test 1: the pad leaks fake_leak to VSS and fake_bus to VDD_ESD,
* and the clamps hold nothing, so only the traditional scheme's tie draws through fake_bus
* the test sets fake_leak and fake_bus

.subckt iosafe_in PAD Y VDD VDD_ESD VSS
rleak PAD VSS {fake_leak}
rbus PAD VDD_ESD {fake_bus}
rload Y VSS 1meg
.ends iosafe_in

.subckt clamp_vdd VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_esdbus

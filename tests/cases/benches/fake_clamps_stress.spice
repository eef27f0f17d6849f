* fake clamps for the stress benches: rail and gate forced, each with a small
* peak of one sign and a large one of the other, in opposite orders
* fake_rail, fake_gate and fake_late are set by the test. The rail then sits at 1 V through
* the current peak and steps to fake_late at 150 ns, before the late window opens.

.subckt clamp_vdd VDD VDD_ESD VSS
vrail VDD VSS pwl(0 0 1n 2 2n 0 3n {-fake_rail} 4n 0 5n 1 150n 1 160n {fake_late})
vgate GATE VSS pwl(0 0 1n -1 2n 0 3n {fake_gate} 4n 0)
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
vrail VDD_ESD VSS pwl(0 0 1n {fake_rail} 2n 0 3n -2 4n 0 5n 1 150n 1 160n {fake_late})
vgate GATE VSS pwl(0 0 1n {-fake_gate} 2n 0 3n 1 4n 0)
.ends clamp_esdbus

* fake pad and clamps for the toggle deck: the pad loads the host with 1 kOhm to VSS and sets VDD
* by a source with sharp peaks, in a run of 50 cycles (1 us) with windows of 10 cycles: fake_early
* at 100 ns before both windows, fake_prior at 650 ns in the window before the last, and
* fake_first at 820 ns and fake_second at 900 ns in the last
* the test sets the four peaks. The pad's load is 40 Ohm until fake_until and 1 kOhm after it,
* so that the high half periods before fake_until stay below 2.0 V

.subckt iosafe_in PAD Y VDD VDD_ESD VSS
bload PAD VSS i=v(PAD) / (time < {fake_until} ? 40 : 1000)
vsupply VDD VSS pwl(0 0 90n 0 100n {fake_early} 110n 0 640n 0 650n {fake_prior} 660n 0
+ 810n 0 820n {fake_first} 830n 0 890n 0 900n {fake_second} 910n 0)
rbus VDD_ESD VSS 1meg
ry Y VSS 1meg
.ends iosafe_in

.subckt clamp_vdd VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_esdbus

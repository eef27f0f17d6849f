* fake clamps for the stand-in decks: each a conductance from its rail to VSS in three phases,
* fake_early in the first nanosecond, fake_on until fake_release and fake_off after it
* the test sets every fake_ parameter

.subckt clamp_vdd VDD VDD_ESD VSS
vconductance g 0 pwl(0 {fake_early} 1n {fake_early} 1.1n {fake_on} {fake_release} {fake_on}
+ {fake_release + 10n} {fake_off})
bclamp VDD VSS i = v(VDD, VSS) * v(g)
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
vconductance g 0 pwl(0 {fake_early} 1n {fake_early} 1.1n {fake_on} {fake_release} {fake_on}
+ {fake_release + 10n} {fake_off})
bclamp VDD_ESD VSS i = v(VDD_ESD, VSS) * v(g)
vgate GATE VSS 0
.ends clamp_esdbus

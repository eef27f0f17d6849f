* fake clamps for the host edge: clamp_esdbus is 10 ohm from VDD_ESD to VSS until fake_hold
* and then opens, clamp_vdd holds nothing
* the test sets fake_hold

.subckt clamp_vdd VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
vconductance g 0 pwl(0 0.1 {fake_hold} 0.1 {fake_hold + 10n} 0)
bclamp VDD_ESD VSS i = v(VDD_ESD, VSS) * v(g)
vgate GATE VSS 0
.ends clamp_esdbus

* fake clamps for the re-arm search: clamp_esdbus is an ideal RC trigger of 1 us that conducts
* 10 ohm while VDD_ESD stands more than 0.5 V above RC, with 100 pF on VDD_ESD that leaks
* through fake_bleed
* the test sets fake_bleed

.subckt clamp_vdd VDD VDD_ESD VSS
vgate GATE VSS 0
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rtrigger VDD_ESD RC 1meg
ctrigger RC VSS 1p
cbus VDD_ESD VSS 100p
rbleed VDD_ESD VSS {fake_bleed}
bclamp VDD_ESD VSS i = v(VDD_ESD, VSS) * 0.1 / (1 + exp((0.5 - v(VDD_ESD, RC)) / 0.02))
vgate GATE VSS 0
.ends clamp_esdbus

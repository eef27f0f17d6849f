* fake clamps for the ramp bench: an ideal 0.5 us trigger, 1 MOhm of load
* and a gate that is forced, with its peaks in opposite orders

.subckt clamp_vdd VDD VDD_ESD VSS
rtrigger VDD RC 100k
ctrigger RC VSS 5p
rload VDD VSS 1meg
vgate GATE VSS pwl(0 0 5u 0.2 10u 0 100u 0.31 200u 0)
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rtrigger VDD_ESD RC 100k
ctrigger RC VSS 5p
rload VDD_ESD VSS 1meg
vgate GATE VSS pwl(0 0 5u 0.29 10u 0 100u 0.2 200u 0)
.ends clamp_esdbus

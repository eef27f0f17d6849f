* fake clamps for the PD bench: 2 ohm across clamp_esdbus and 1 ohm across clamp_vdd,
* so that clamp_esdbus takes twice the voltage of clamp_vdd

.subckt clamp_vdd VDD VDD_ESD VSS
rbig VSS VDD 1
.ends clamp_vdd

.subckt clamp_esdbus VDD VDD_ESD VSS
rbig VDD_ESD VSS 2
.ends clamp_esdbus

* clamp_vdd and clamp_esdbus against the kit's power-pad clamp (sg13g2_IOPadIOVdd), BigFET current at 3.0 V and 5.3 V
* Each trigger node is held at VSS, so that every BigFET gate sits at its rail.
.global sub!
vsub sub! 0 0

* clamp_vdd
vvdd_rail vdd_rail 0 dc 0
xdut_vdd vdd_rail vdd_other 0 clamp_vdd
rvdd_other vdd_other 0 1meg
vvdd_hold xdut_vdd.rc 0 0

* clamp_esdbus
vesdbus_rail esdbus_rail 0 dc 0
xdut_esdbus esdbus_other esdbus_rail 0 clamp_esdbus
resdbus_other esdbus_other 0 1meg
vesdbus_hold xdut_esdbus.rc 0 0

* the kit's clamp, between iovdd and iovss
vkit_rail kit_rail 0 dc 0
xkit 0 0 0 kit_rail sg13g2_IOPadIOVdd
vkit_hold xkit.res_cap 0 0

* Sweep each rail on its own. A source that delivers current reads negative.
.control
dc vvdd_rail 0 5.4 50m
let vdd_current = -i(vvdd_rail)
meas dc vdd_current_3v0_a find vdd_current at=3.0
meas dc vdd_current_5v3_a find vdd_current at=5.3
dc vesdbus_rail 0 5.4 50m
let esdbus_current = -i(vesdbus_rail)
meas dc esdbus_current_3v0_a find esdbus_current at=3.0
meas dc esdbus_current_5v3_a find esdbus_current at=5.3
dc vkit_rail 0 5.4 50m
let kit_current = -i(vkit_rail)
meas dc kit_current_3v0_a find kit_current at=3.0
meas dc kit_current_5v3_a find kit_current at=5.3
.endc
.end

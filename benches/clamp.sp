* clamp_vdd and clamp_esdbus, BigFET on-voltage at 1.33 A
* The trigger node RC is held at VSS, so the inverter chain drives GATE to the rail.

* clamp_vdd
vvdd_rail vdd_rail 0 dc {vdd}
xdut_vdd vdd_rail vdd_other 0 clamp_vdd
rvdd_other vdd_other 0 1meg
vvdd_hold xdut_vdd.rc 0 0

* clamp_esdbus
vesdbus_rail esdbus_rail 0 dc {vdd}
xdut_esdbus esdbus_other esdbus_rail 0 clamp_esdbus
resdbus_other esdbus_other 0 1meg
vesdbus_hold xdut_esdbus.rc 0 0

* Sweep each rail on its own. A source that delivers current reads negative.
.control
dc vvdd_rail 0 5 10m
meas dc vdd_vds_1a33_v find v(vdd_rail) when i(vvdd_rail)=-1.33
dc vesdbus_rail 0 5 10m
meas dc esdbus_vds_1a33_v find v(esdbus_rail) when i(vesdbus_rail)=-1.33
.endc
.end

* clamp_vdd and clamp_esdbus, supply ramps of 1 ms and 10 us
.param ramp_time=1m

* clamp_vdd
vvdd_rail vdd_rail 0 pwl(0 0 {ramp_time} {vdd})
xdut_vdd vdd_rail vdd_other 0 clamp_vdd
rvdd_other vdd_other 0 1meg

* clamp_esdbus
vesdbus_rail esdbus_rail 0 pwl(0 0 {ramp_time} {vdd})
xdut_esdbus esdbus_other esdbus_rail 0 clamp_esdbus
resdbus_other esdbus_other 0 1meg

* The trigger time constant is the delay of RC behind the rail at 2 V, where the
* 10 us ramp has been steady for over ten time constants.
.control
tran 1u 1.2m
let vdd_current = abs(i(vvdd_rail))
let esdbus_current = abs(i(vesdbus_rail))
meas tran vdd_ramp1ms_gate_v max v(xdut_vdd.gate)
meas tran vdd_ramp1ms_current_a max vdd_current
meas tran esdbus_ramp1ms_gate_v max v(xdut_esdbus.gate)
meas tran esdbus_ramp1ms_current_a max esdbus_current

alterparam ramp_time=10u
reset
tran 5n 20u
let vdd_current = abs(i(vvdd_rail))
let esdbus_current = abs(i(vesdbus_rail))
meas tran vdd_ramp10us_gate_v max v(xdut_vdd.gate)
meas tran vdd_ramp10us_current_a max vdd_current
meas tran vdd_tau_s trig v(vdd_rail) val=2 rise=1 targ v(xdut_vdd.rc) val=2 rise=1
meas tran esdbus_ramp10us_gate_v max v(xdut_esdbus.gate)
meas tran esdbus_ramp10us_current_a max esdbus_current
meas tran esdbus_tau_s trig v(esdbus_rail) val=2 rise=1 targ v(xdut_esdbus.rc) val=2 rise=1
.endc
.end

* clamp_vdd and clamp_esdbus, human-body discharge of +2 kV into the unpowered rail
.param zap_volts=2000

* The 100 pF is charged by a 10 ps step in series rather than by an initial condition,
* so that the run starts from a solved operating point with every node at 0 V.
.subckt hbm out ret
vcharge source ret pwl(0 0 10p {zap_volts})
chbm source charge 100p
rhbm charge series 1500
lhbm series out 2u
.ends hbm

* clamp_vdd, with a probe in its rail
xzap_vdd vdd_rail 0 hbm
vvdd_probe vdd_rail vdd_in 0
xdut_vdd vdd_in vdd_other 0 clamp_vdd
rvdd_other vdd_other 0 1meg

* clamp_esdbus
xzap_esdbus esdbus_rail 0 hbm
vesdbus_probe esdbus_rail esdbus_in 0
xdut_esdbus esdbus_other esdbus_in 0 clamp_esdbus
resdbus_other esdbus_other 0 1meg

* Tighten reltol to resolve the rail peak near 0.25 ns, which the default reads 3.5 % low at typ.
* Run to 4 us, past the trigger's release, because the rail rises again when the trigger lets
* go of the BigFET. Cap the step at 2 ns, where the default cap of 0.1 ns would take 40,000 steps.
.option reltol=1e-4

* The late window opens at 200 ns, as in the stand-in decks.
.control
tran 0.1n 4u 0 2n

* peaks, with VSS at ground so that vds is the rail at the cell
let vdd_rail_mag = abs(v(vdd_rail))
let vdd_gate_mag = abs(v(xdut_vdd.gate))
let esdbus_rail_mag = abs(v(esdbus_rail))
let esdbus_gate_mag = abs(v(xdut_esdbus.gate))
meas tran vdd_rail_peak_v max vdd_rail_mag
meas tran vdd_gate_peak_v max vdd_gate_mag
meas tran vdd_vds_peak_v max vdd_rail_mag
meas tran esdbus_rail_peak_v max esdbus_rail_mag
meas tran esdbus_gate_peak_v max esdbus_gate_mag
meas tran esdbus_vds_peak_v max esdbus_rail_mag

* rail at the current peak, and its largest value from 200 ns on
let vdd_current = abs(i(vvdd_probe))
let esdbus_current = abs(i(vesdbus_probe))
let vdd_current_peak_s = vecmax((vdd_current ge vecmax(vdd_current)) * time)
let esdbus_current_peak_s = vecmax((esdbus_current ge vecmax(esdbus_current)) * time)
meas tran vdd_current_peak_a max vdd_current
meas tran esdbus_current_peak_a max esdbus_current
meas tran vdd_current_peak_rail_v find v(vdd_rail) at=$&vdd_current_peak_s
meas tran esdbus_current_peak_rail_v find v(esdbus_rail) at=$&esdbus_current_peak_s
meas tran vdd_late_peak_v max v(vdd_rail) from=200n
meas tran esdbus_late_peak_v max v(esdbus_rail) from=200n
let vdd_late_ratio = vdd_late_peak_v / vdd_current_peak_rail_v
let esdbus_late_ratio = esdbus_late_peak_v / esdbus_current_peak_rail_v
print vdd_late_ratio esdbus_late_ratio
.endc
.end

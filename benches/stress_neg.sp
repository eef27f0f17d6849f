* clamp_vdd and clamp_esdbus, human-body discharge of -2 kV into the unpowered rail
.param zap_volts=-2000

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
* Run past 1 us, because the rail rises again when the trigger releases the BigFET.
* Cap the step at 2 ns, where the default cap of 0.1 ns would take 20,000 steps.
.option reltol=1e-4
.tran 0.1n 2u 0 2n

* Peaks, with VSS at ground so that vds is the rail at the cell
.meas tran vdd_rail_peak_v max par('abs(v(vdd_rail))')
.meas tran vdd_gate_peak_v max par('abs(v(xdut_vdd.gate))')
.meas tran vdd_vds_peak_v max par('abs(v(vdd_rail)-v(0))')
.meas tran esdbus_rail_peak_v max par('abs(v(esdbus_rail))')
.meas tran esdbus_gate_peak_v max par('abs(v(xdut_esdbus.gate))')
.meas tran esdbus_vds_peak_v max par('abs(v(esdbus_rail)-v(0))')
.meas tran vdd_current_peak_a max par('abs(i(vvdd_probe))')
.meas tran esdbus_current_peak_a max par('abs(i(vesdbus_probe))')
.end

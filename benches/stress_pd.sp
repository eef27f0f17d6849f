* clamp pair, human-body discharge of +2 kV into VDD_ESD against VDD, VSS floating
.param zap_volts=2000

* The 100 pF is charged by a 10 ps step in series rather than by an initial condition,
* so that the run starts from a solved operating point with every node at 0 V.
.subckt hbm out ret
vcharge source ret pwl(0 0 10p {zap_volts})
chbm source charge 100p
rhbm charge series 1500
lhbm series out 2u
.ends hbm

* both clamps on the ring's buses, VDD grounded
xzap esd_rail 0 hbm
xdut_esdbus 0 esd_rail vss_rail clamp_esdbus
xdut_vdd 0 esd_rail vss_rail clamp_vdd
rvss_float vss_rail 0 1meg

* Tighten reltol to resolve the rail peak near 0.25 ns, which the default reads 3.5 % low at typ.
* Cap the step at 2 ns, where the default cap of 0.1 ns would take 20,000 steps.
.option reltol=1e-4
.tran 0.1n 2u 0 2n

* The current crosses clamp_esdbus forward and clamp_vdd from VSS back to VDD.
.meas tran pair_pd_peak_v max par('abs(v(esd_rail))')
.meas tran esdbus_pd_vds_peak_v max par('abs(v(esd_rail)-v(vss_rail))')
.meas tran vdd_pd_vds_peak_v max par('abs(v(vss_rail))')
.end

* iosafe_in and both clamps, ND: human-body discharge of -2 kV into PAD against VDD, VSS floating
.param zap_volts=2000
.param polarity=-1
.param stop_time=4u
.csparam stop_time={stop_time}

* The 100 pF is charged by a 10 ps step in series rather than by an initial condition,
* so that the run starts from a solved operating point with every node at 0 V.
.subckt hbm out ret
vcharge source ret pwl(0 0 10p {polarity * zap_volts})
chbm source charge 100p
rhbm charge series 1500
lhbm series out 2u
.ends hbm

* Bus of the slice from the pad to each clamp, 240 um (three pad pitches) on either side.
* Sheet resistances are the targets of the SG13G2 Process Specification, section 2.13:
* 88 mOhm/sq for Metal3 to Metal5, 18 for TopMetal1 and 11 for TopMetal2.
*   VSS, Metal3 to TopMetal2 on 53 + 8 um: 5.54 mOhm/sq x 240/61 sq = 21.8 mOhm
*   VDD, Metal3 to Metal5 on 53 um: 29.3 mOhm/sq x 240/53 sq = 133 mOhm
*   VDD_ESD, TopMetal1 and TopMetal2 on 53 um: 6.83 mOhm/sq x 240/53 sq = 30.9 mOhm
* tc1 is the section's temperature coefficient, weighted by each layer's share of the current.
* The slit rows take less than 5 % of a band and are left out.
.param vss_bus=21.8m vdd_bus=133m esd_bus=30.9m

* pad, VDD grounded, Y on a small core load
xzap zap 0 hbm
vzap zap pad 0
xpad pad y vdd vdd_esd vss iosafe_in
cy y vss 10f
vground vdd 0 0
rvss_float vss 0 1meg

* clamp_esdbus
rvss_esdbus vss vss_esdbus {vss_bus} tc1=3.7e-3
rvdd_esdbus vdd vdd_esdbus {vdd_bus} tc1=3.5e-3
resd_esdbus vdd_esd esd_esdbus {esd_bus} tc1=3.8e-3
xdut_esdbus vdd_esdbus esd_esdbus vss_esdbus clamp_esdbus

* clamp_vdd, with a probe in its VSS lead
rvss_vdd vss vss_vdd {vss_bus} tc1=3.7e-3
vvdd_clamp vss_vdd vss_vdd_in 0
rvdd_vdd vdd vdd_vdd {vdd_bus} tc1=3.5e-3
resd_vdd vdd_esd esd_vdd {esd_bus} tc1=3.8e-3
xdut_vdd vdd_vdd esd_vdd vss_vdd_in clamp_vdd

* Tighten reltol, as in the clamp stress decks, to resolve a pad peak in the first nanosecond.
* Cap the step at 2 ns, where the default cap of 0.1 ns would take 40,000 steps.
.option reltol=1e-4

* The gates are read between the cell's ports and its named nets GIN and YN, so the wiring
* inside the cell, which lies between them, can only lower the figure at a device.
.control
tran 0.1n $&stop_time 0 2n

* pad against VDD
let pad_mag = abs(v(pad) - v(vdd))
let zap_mag = abs(i(vzap))
meas tran pad_peak_v max pad_mag
let pad_peak_time_s = vecmax((pad_mag ge vecmax(pad_mag)) * time)
meas tran early_peak_v max pad_mag from=0 to=1n
let current_peak_s = vecmax((zap_mag ge vecmax(zap_mag)) * time)
meas tran current_peak_pad_v find pad_mag at=$&current_peak_s
meas tran zap_current_a find zap_mag at=$&current_peak_s
let early_ratio = early_peak_v / current_peak_pad_v
print pad_peak_time_s early_ratio

* Measure the late figures only when the run reaches past 200 ns, because ngspice
* fails a measure whose window lies beyond the end of a cut run.
if $&stop_time gt 2e-7
meas tran late_peak_v max pad_mag from=200n
let late_ratio = late_peak_v / current_peak_pad_v
print late_ratio
end

* thick-oxide gates: Mn_in and Mp_in, the second stage, and both receiver inverters
let mn_in_gate = abs(v(pad) - v(vss))
let mp_in_gate = abs(v(pad) - v(vdd_esd))
let mg_gate = abs(v(xpad.gin) - v(vss))
let mu_gate = abs(v(xpad.gin) - v(vdd_esd))
let rx1_gate = max(max(abs(v(xpad.gin) - v(vss)), abs(v(xpad.gin) - v(vdd))), abs(v(xpad.gin) - v(xpad.yn)))
let rx2_gate = max(max(abs(v(xpad.yn) - v(vss)), abs(v(xpad.yn) - v(vdd))), abs(v(xpad.yn) - v(y)))
meas tran mn_in_gate_v max mn_in_gate
meas tran mp_in_gate_v max mp_in_gate
meas tran mg_gate_v max mg_gate
meas tran mu_gate_v max mu_gate
meas tran rx1_gate_v max rx1_gate
meas tran rx2_gate_v max rx2_gate
let gate_peak_v = max(max(max(mn_in_gate_v, mp_in_gate_v), max(mg_gate_v, mu_gate_v)), max(rx1_gate_v, rx2_gate_v))
print gate_peak_v

* budget terms at the current peak
let dn_drop = abs(v(vss) - v(pad))
let vdd_drop = abs(v(vdd) - v(vss))
meas tran dn_term_v find dn_drop at=$&current_peak_s
meas tran vdd_term_v find vdd_drop at=$&current_peak_s
let vdd_current = abs(i(vvdd_clamp))
meas tran vdd_current_a find vdd_current at=$&current_peak_s
.endc
.end

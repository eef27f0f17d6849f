* Pad stand-in and both clamps, PD: human-body discharge of +2 kV into PAD against VDD, VSS floating
.param zap_volts=2000
.param d3_count=8
.param stop_time=4u
.csparam stop_time={stop_time}

* The 100 pF is charged by a 10 ps step in series rather than by an initial condition,
* so that the run starts from a solved operating point with every node at 0 V.
.subckt hbm out ret
vcharge source ret pwl(0 0 10p {zap_volts})
chbm source charge 100p
rhbm charge series 1500
lhbm series out 2u
.ends hbm

* One pad of the kit's ESD devices. DN's n-well guard rings reach VDD through a probe.
.subckt standin PAD VDD VDD_ESD VSS
xd3 VDD_ESD PAD VSS diodevdd_4kv m={d3_count}
xdn rings PAD VSS diodevss_4kv m=4
xd1 VDD_ESD VDD VSS diodevdd_2kv
vrings rings VDD 0
.ends standin

* Bus of the slice from the pad to each clamp, 240 um (three pad pitches) on either side.
* Sheet resistances are the targets of the SG13G2 Process Specification, section 2.13:
* 88 mOhm/sq for Metal3 to Metal5, 18 for TopMetal1 and 11 for TopMetal2.
*   VSS, Metal3 to TopMetal2 on 53 + 8 um: 5.54 mOhm/sq x 240/61 sq = 21.8 mOhm
*   VDD, Metal3 to Metal5 on 53 um: 29.3 mOhm/sq x 240/53 sq = 133 mOhm
*   VDD_ESD, TopMetal1 and TopMetal2 on 53 um: 6.83 mOhm/sq x 240/53 sq = 30.9 mOhm
* tc1 is the section's temperature coefficient, weighted by each layer's share of the current.
* The slit rows take less than 5 % of a band and are left out.
.param vss_bus=21.8m vdd_bus=133m esd_bus=30.9m

* pad, VDD grounded
xzap zap 0 hbm
vzap zap pad 0
xpad pad vdd vdd_esd vss standin
vground vdd 0 0
rvss_float vss 0 1meg

* clamp_esdbus, with a probe in its VDD_ESD lead
rvss_esdbus vss vss_esdbus {vss_bus} tc1=3.7e-3
rvdd_esdbus vdd vdd_esdbus {vdd_bus} tc1=3.5e-3
resd_esdbus vdd_esd esd_esdbus {esd_bus} tc1=3.8e-3
vesdbus esd_esdbus esd_esdbus_in 0
xdut_esdbus vdd_esdbus esd_esdbus_in vss_esdbus clamp_esdbus

* clamp_vdd
rvss_vdd vss vss_vdd {vss_bus} tc1=3.7e-3
rvdd_vdd vdd vdd_vdd {vdd_bus} tc1=3.5e-3
resd_vdd vdd_esd esd_vdd {esd_bus} tc1=3.8e-3
xdut_vdd vdd_vdd esd_vdd vss_vdd clamp_vdd

* Tighten reltol, as in the clamp stress decks, to resolve a pad peak in the first nanosecond.
* Cap the step at 2 ns, where the default cap of 0.1 ns would take 40,000 steps.
.option reltol=1e-4

* The late window opens at 200 ns, where the discharge has fallen below a quarter of its
* peak (time constant 150 ns). The pad can pass its current-peak level there only when a
* trigger lets go while current still flows, as the first clamps did near 400 ns.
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
meas tran late_peak_v max pad_mag from=200n
let early_ratio = early_peak_v / current_peak_pad_v
let late_ratio = late_peak_v / current_peak_pad_v
print pad_peak_time_s early_ratio late_ratio

* budget terms at the current peak
let d3_drop = abs(v(pad) - v(vdd_esd))
let bus_drop = abs(v(vdd_esd) - v(esd_esdbus_in)) + abs(v(vss_esdbus) - v(vss))
let esdbus_drop = abs(v(esd_esdbus_in) - v(vss_esdbus))
meas tran d3_term_v find d3_drop at=$&current_peak_s
meas tran bus_term_v find bus_drop at=$&current_peak_s
meas tran esdbus_term_v find esdbus_drop at=$&current_peak_s
let return_drop = abs(v(vss) - v(vdd))
meas tran return_term_v find return_drop at=$&current_peak_s

* currents at the current peak, for the wiring terms
let esdbus_current = abs(i(vesdbus))
meas tran esdbus_current_a find esdbus_current at=$&current_peak_s
meas tran zap_current_a find zap_mag at=$&current_peak_s

* charge through clamp_esdbus, and through the guard rings from VSS to VDD
meas tran zap_charge_c integ i(vzap)
meas tran esdbus_charge_c integ i(vesdbus)
meas tran rings_charge_c integ i(v.xpad.vrings)
let esdbus_share = esdbus_charge_c / zap_charge_c
let rings_share = rings_charge_c / zap_charge_c
print esdbus_share rings_share

* BigFET gates against their sources
let esdbus_gate = abs(v(xdut_esdbus.gate) - v(vss_esdbus))
let vdd_gate = abs(v(xdut_vdd.gate) - v(vss_vdd))
meas tran esdbus_gate_peak_v max esdbus_gate
meas tran vdd_gate_peak_v max vdd_gate

* Run again with every guard ring open, the pad's and the return bank's, so that the return
* from VSS to VDD rests on the fitted diodes alone. The rings are the kit's dsub_4kv junctions,
* whose fit doesn't hold at this current. D3's own dsub_4kv is reverse biased in PD.
altermod dsub_4kv_mod is=1e-40
tran 0.1n $&stop_time 0 2n
let pad_mag = abs(v(pad) - v(vdd))
meas tran open_pad_peak_v max pad_mag
meas tran open_rings_charge_c integ i(v.xpad.vrings)

* budget terms at the current peak, rings open
let zap_mag = abs(i(vzap))
let current_peak_s = vecmax((zap_mag ge vecmax(zap_mag)) * time)
let d3_drop = abs(v(pad) - v(vdd_esd))
let bus_drop = abs(v(vdd_esd) - v(esd_esdbus_in)) + abs(v(vss_esdbus) - v(vss))
let esdbus_drop = abs(v(esd_esdbus_in) - v(vss_esdbus))
let return_drop = abs(v(vss) - v(vdd))
meas tran open_d3_term_v find d3_drop at=$&current_peak_s
meas tran open_bus_term_v find bus_drop at=$&current_peak_s
meas tran open_esdbus_term_v find esdbus_drop at=$&current_peak_s
meas tran open_return_term_v find return_drop at=$&current_peak_s
meas tran open_current_peak_pad_v find pad_mag at=$&current_peak_s
let esdbus_current = abs(i(vesdbus))
meas tran open_esdbus_current_a find esdbus_current at=$&current_peak_s
meas tran open_zap_current_a find zap_mag at=$&current_peak_s
.endc
.end

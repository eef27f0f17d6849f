* iosafe_in and both clamps in power-down: VDD = VSS = 0 V, PAD swept from 0 V to 3.3 V and to the supply, beside the traditional scheme
.csparam host_high={vdd}
.csparam sweep_end={max(vdd, 3.3) + 0.05}

* Bus of the slice from the pad to each clamp, 240 um (three pad pitches) on either side.
* Sheet resistances are the targets of the SG13G2 Process Specification, section 2.13:
* 88 mOhm/sq for Metal3 to Metal5, 18 for TopMetal1 and 11 for TopMetal2.
*   VSS, Metal3 to TopMetal2 on 53 + 8 um: 5.54 mOhm/sq x 240/61 sq = 21.8 mOhm
*   VDD, Metal3 to Metal5 on 53 um: 29.3 mOhm/sq x 240/53 sq = 133 mOhm
*   VDD_ESD, TopMetal1 and TopMetal2 on 53 um: 6.83 mOhm/sq x 240/53 sq = 30.9 mOhm
* tc1 is the section's temperature coefficient, weighted by each layer's share of the current.
* The slit rows take less than 5 % of a band and are left out.
.param vss_bus=21.8m vdd_bus=133m esd_bus=30.9m

* host, one source for both pads, each behind its own probe
vhost host 0 0
vin host pad 0
vtrad host pad_trad 0

* supplies
vvss vss 0 0
vvdd vdd 0 0

* iosafe_in, Y open
xpad pad y vdd vdd_esd vss iosafe_in

* clamp_esdbus
rvss_esdbus vss vss_esdbus {vss_bus} tc1=3.7e-3
rvdd_esdbus vdd vdd_esdbus {vdd_bus} tc1=3.5e-3
resd_esdbus vdd_esd esd_esdbus {esd_bus} tc1=3.8e-3
xdut_esdbus vdd_esdbus esd_esdbus vss_esdbus clamp_esdbus

* Place clamp_vdd straight on the rails. No DC current flows in them, and behind the bus
* resistors ngspice failed to converge at the fast process and -40 C.
xdut_vdd vdd vdd_esd vss clamp_vdd

* traditional scheme: the same cell and clamps, with VDD_ESD tied to VDD at the pad
xtrad pad_trad y_trad vdd vdd_esd_trad vss iosafe_in
vtie vdd_esd_trad vdd 0
rvss_esdbus_trad vss vss_esdbus_trad {vss_bus} tc1=3.7e-3
rvdd_esdbus_trad vdd vdd_esdbus_trad {vdd_bus} tc1=3.5e-3
resd_esdbus_trad vdd_esd_trad esd_esdbus_trad {esd_bus} tc1=3.8e-3
xtrad_esdbus vdd_esdbus_trad esd_esdbus_trad vss_esdbus_trad clamp_esdbus
xtrad_vdd vdd vdd_esd_trad vss clamp_vdd

* A second VDD_ESD bus with two pads, the second held at 0 V by the host, for the current that
* each further pad on a bus adds to the one that is high. The buses' resistance is left out.
vpair host pad_pair 0
vlow low 0 0
xpair pad_pair y_pair vdd esd_pair vss iosafe_in
xlow low y_low vdd esd_pair vss iosafe_in
xpair_esdbus vdd esd_pair vss clamp_esdbus
xpair_vdd vdd esd_pair vss clamp_vdd

* The sweep reaches 3.3 V and the corner's supply, which stands for a host on a supply of the
* same tolerance, and runs one step past the higher, so that both lie inside it.
* Note that ngspice's gmin of 1 pS across every junction adds tens of picoamperes at 3.3 V,
* which is most of the new scheme's current at typ and -40 C.
.control
dc vhost 0 $&sweep_end 0.05
let in_current = abs(i(vin))
let trad_current = abs(i(vtrad))
meas dc in_pad_current_a find in_current at=3.3
meas dc in_trad_current_a find trad_current at=3.3
meas dc in_pad_current_vdd_a find in_current at=$&host_high
let pair_current = abs(i(vpair))
meas dc in_pair_current_a find pair_current at=3.3

* the input pad of Ker and Lin at 3.3 V (section III.B), for comparison only
let ker_lin_in_current_a = 136e-12
print ker_lin_in_current_a
.endc
.end

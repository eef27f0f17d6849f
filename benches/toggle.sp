* iosafe_in and both clamps with VDD floating: a 50 ohm host toggles PAD 0 to 3.3 V at 50 MHz
.param period=20n
.param edge=2n
.param cycles=1000
.param window=100
.csparam stop_time={cycles * period}
.csparam settled_from={(cycles - window) * period}
.csparam prior_from={(cycles - 2 * window) * period}
.csparam first_high={period / 2}
.csparam window_time={window * period}
.csparam cycle_count={cycles}
.csparam period_s={period}
.csparam sample_offset={period / 2 - edge}

* Bus of the slice from the pad to each clamp, 240 um (three pad pitches) on either side.
* Sheet resistances are the targets of the SG13G2 Process Specification, section 2.13:
* 88 mOhm/sq for Metal3 to Metal5, 18 for TopMetal1 and 11 for TopMetal2.
*   VSS, Metal3 to TopMetal2 on 53 + 8 um: 5.54 mOhm/sq x 240/61 sq = 21.8 mOhm
*   VDD, Metal3 to Metal5 on 53 um: 29.3 mOhm/sq x 240/53 sq = 133 mOhm
*   VDD_ESD, TopMetal1 and TopMetal2 on 53 um: 6.83 mOhm/sq x 240/53 sq = 30.9 mOhm
* tc1 is the section's temperature coefficient, weighted by each layer's share of the current.
* The slit rows take less than 5 % of a band and are left out.
.param vss_bus=21.8m vdd_bus=133m esd_bus=30.9m

* host clock, high for half of each period
vhost host 0 pulse(0 3.3 0 {edge} {edge} {period / 2 - edge} {period})
rhost host pad 50

* pad, VSS grounded, Y open
xpad pad y vdd vdd_esd vss iosafe_in
vvss vss 0 0

* The core's own decoupling of 100 pF holds VDD, with no board capacitor. VDD_ESD lies over
* VDD and lifts it through their coupling, so a smaller capacitance reads a higher VDD.
cdecouple vdd vss 100p

* clamp_esdbus
rvss_esdbus vss vss_esdbus {vss_bus} tc1=3.7e-3
rvdd_esdbus vdd vdd_esdbus {vdd_bus} tc1=3.5e-3
resd_esdbus vdd_esd esd_esdbus {esd_bus} tc1=3.8e-3
xdut_esdbus vdd_esdbus esd_esdbus vss_esdbus clamp_esdbus

* clamp_vdd
rvss_vdd vss vss_vdd {vss_bus} tc1=3.7e-3
rvdd_vdd vdd vdd_vdd {vdd_bus} tc1=3.5e-3
resd_vdd vdd_esd esd_vdd {esd_bus} tc1=3.8e-3
xdut_vdd vdd_vdd esd_vdd vss_vdd clamp_vdd

* Tighten reltol, because the mean pad current is a small difference of large edge charges.
.option reltol=1e-4

* The first edge fires clamp_esdbus, and VDD_ESD then charges over some microseconds, so VDD
* is read over the last window of whole cycles. The window before it shows whether VDD has
* settled.
.control
tran 0.1n $&stop_time 0 1n

* first edge, until the host starts to fall
let host_current = -i(vhost)
meas tran in_first_charge_c integ host_current from=0 to=$&first_high

* settled VDD, either sign
let vdd_magnitude = abs(v(vdd))
meas tran in_vdd_v max vdd_magnitude from=$&settled_from to=$&stop_time
meas tran in_vdd_prior_v max vdd_magnitude from=$&prior_from to=$&settled_from

* mean pad current over the settled window
meas tran settled_charge_c integ host_current from=$&settled_from to=$&stop_time
let in_mean_current_a = abs(settled_charge_c) / window_time
print in_mean_current_a

* High half periods whose pad is still below the receiver's 2.0 V as the host starts to fall,
* while clamp_esdbus holds VDD_ESD down, and the end of the last of them
let lost = 0
let last_lost = 0
let cycle = 0
while cycle < cycle_count
  let sample = cycle * period_s + sample_offset
  meas tran pad_sample find v(pad) at=$&sample
  if pad_sample < 2.0
    let lost = lost + 1
    let last_lost = sample
  end
  let cycle = cycle + 1
end
let in_lost_cycles = lost
let in_last_lost_s = last_lost
print in_lost_cycles in_last_lost_s
.endc
.end

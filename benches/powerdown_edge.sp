* iosafe_in and both clamps, first host edge in power-down: VDD = VSS = 0 V, 50 ohm host from 0 to 3.3 V in 20 ns
.param high_time=10u
.param idle_gap=1u
.param rearm_search=0
.csparam high_time={high_time}
.csparam rearm_search={rearm_search}

* Bus of the slice from the pad to each clamp, 240 um (three pad pitches) on either side.
* Sheet resistances are the targets of the SG13G2 Process Specification, section 2.13:
* 88 mOhm/sq for Metal3 to Metal5, 18 for TopMetal1 and 11 for TopMetal2.
*   VSS, Metal3 to TopMetal2 on 53 + 8 um: 5.54 mOhm/sq x 240/61 sq = 21.8 mOhm
*   VDD, Metal3 to Metal5 on 53 um: 29.3 mOhm/sq x 240/53 sq = 133 mOhm
*   VDD_ESD, TopMetal1 and TopMetal2 on 53 um: 6.83 mOhm/sq x 240/53 sq = 30.9 mOhm
* tc1 is the section's temperature coefficient, weighted by each layer's share of the current.
* The slit rows take less than 5 % of a band and are left out.
.param vss_bus=21.8m vdd_bus=133m esd_bus=30.9m

* Host: one edge, high for high_time, then low for idle_gap and a second edge. The first
* run ends before the host falls, so it sees the first edge alone.
vhost host 0 pwl(0 0 20n 3.3 {high_time} 3.3 {high_time + 20n} 0
+ {high_time + 20n + idle_gap} 0 {high_time + 40n + idle_gap} 3.3)
rhost host pad 50

* pad, with both supplies at 0 V and Y open
xpad pad y vdd vdd_esd vss iosafe_in
vvss vss 0 0
vvdd vdd 0 0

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

.option reltol=1e-4

* The pad may cross 2.0 V during the edge and fall back when clamp_esdbus fires, so the low
* time ends at the last rising crossing. The charge is all that the host gives while high.
* A second edge loads the host again when it draws more than a tenth of the first edge's
* charge over the same high time. Topping up VDD_ESD after a gap draws far less.
.control
tran 1n $&high_time 0 50n

* first edge
let host_current = -i(vhost)
meas tran low_time_s when v(pad)=2.0 rise=last
meas tran edge_charge_c integ host_current
meas tran pad_low_v min v(pad) from=20n
set first_charge = "$&edge_charge_c"
set high = "$&high_time"

* Search the idle gaps in order, and stop at the first that loads the host again. The list
* runs to ten times the stand-in's re-arm time of 300 us, so that a longer one is still
* found. If no gap loads, rearm_idle_s is the list's end and rearm_found is 0.
if rearm_search > 0
  set rearm_found = 0
  foreach gap 1e-6 3e-6 10e-6 30e-6 100e-6 300e-6 1e-3 3e-3
    set rearm_idle = $gap
    alterparam idle_gap = $gap
    reset
    let second_edge = $high + 20e-9 + $gap
    let run_end = second_edge + $high
    set second = "$&second_edge"
    tran 1n $&run_end 0 50n
    let host_current = -i(vhost)
    meas tran second_charge_c integ host_current from=$second
    echo "idle gap $gap s: second edge draws $&second_charge_c C"
    if second_charge_c > 0.1 * $first_charge
      set rearm_found = 1
      break
    end
  end
  echo "rearm_idle_s = $rearm_idle"
  echo "rearm_found = $rearm_found"
end
.endc
.end

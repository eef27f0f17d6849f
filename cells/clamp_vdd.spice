* clamp_vdd
.subckt clamp_vdd VDD VDD_ESD VSS

* RC trigger, about 99 kOhm and 9 pF
xr1 VDD r1 VSS rppd w=0.5u l=24u
xr2 r1 r2 VSS rppd w=0.5u l=24u
xr3 r2 r3 VSS rppd w=0.5u l=24u
xr4 r3 r4 VSS rppd w=0.5u l=24u
xr5 r4 r5 VSS rppd w=0.5u l=24u
xr6 r5 r6 VSS rppd w=0.5u l=24u
xr7 r6 r7 VSS rppd w=0.5u l=24u
xr8 r7 RC VSS rppd w=0.5u l=24u
xcap1 VSS RC VSS VSS sg13_hv_nmos w=200u l=5u ng=20
xcap2 VSS RC VSS VSS sg13_hv_nmos w=200u l=5u ng=20

* One inverter drives the BigFET gate. RC sits on its capacitor, so the pMOS is already on
* when the rail jumps from an unpowered start.
xp GATE RC VDD VDD sg13_hv_pmos w=1500u l=0.5u ng=150
xn GATE RC VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10

* Couple the first fraction of a nanosecond of the rail edge into the gate, before the
* pMOS has charged it. The pMOS is inverted while the gate sits below the rail.
xcouple VDD GATE VDD VDD sg13_hv_pmos w=200u l=5u ng=20

* BigFET, six rows of 100 fingers
xbig1 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig2 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig3 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig4 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig5 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig6 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
.ends clamp_vdd

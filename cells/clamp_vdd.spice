* clamp_vdd
.subckt clamp_vdd VDD VDD_ESD VSS

* RC trigger, about 100 kOhm and 5 pF
xr1 VDD r1 VSS rppd w=0.5u l=24u
xr2 r1 r2 VSS rppd w=0.5u l=24u
xr3 r2 r3 VSS rppd w=0.5u l=24u
xr4 r3 r4 VSS rppd w=0.5u l=24u
xr5 r4 r5 VSS rppd w=0.5u l=24u
xr6 r5 r6 VSS rppd w=0.5u l=24u
xr7 r6 r7 VSS rppd w=0.5u l=24u
xr8 r7 RC VSS rppd w=0.5u l=24u
xcap VSS RC VSS VSS sg13_hv_nmos w=200u l=5u ng=20

* inverter chain
xp1 N1 RC VDD VDD sg13_hv_pmos w=100u l=0.5u ng=10
xn1 N1 RC VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
xp2 N2 N1 VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20
xn2 N2 N1 VSS VSS sg13_hv_nmos w=800u l=0.6u ng=80
xp3 GATE N2 VDD VDD sg13_hv_pmos w=1500u l=0.5u ng=150
xn3 GATE N2 VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10

* BigFET, six rows of 100 fingers
xbig1 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig2 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig3 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig4 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig5 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
xbig6 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100
.ends clamp_vdd

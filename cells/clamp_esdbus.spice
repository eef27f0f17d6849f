* clamp_esdbus
.subckt clamp_esdbus VDD VDD_ESD VSS

* RC trigger, about 150 kOhm and 10 pF
xr1 VDD_ESD r1 VSS rppd w=0.5u l=24u
xr2 r1 r2 VSS rppd w=0.5u l=24u
xr3 r2 r3 VSS rppd w=0.5u l=24u
xr4 r3 r4 VSS rppd w=0.5u l=24u
xr5 r4 r5 VSS rppd w=0.5u l=24u
xr6 r5 r6 VSS rppd w=0.5u l=24u
xr7 r6 r7 VSS rppd w=0.5u l=24u
xr8 r7 r8 VSS rppd w=0.5u l=24u
xr9 r8 r9 VSS rppd w=0.5u l=24u
xr10 r9 r10 VSS rppd w=0.5u l=24u
xr11 r10 r11 VSS rppd w=0.5u l=24u
xr12 r11 RC VSS rppd w=0.5u l=24u
xcap1 VSS RC VSS VSS sg13_hv_nmos w=230u l=5u ng=23
xcap2 VSS RC VSS VSS sg13_hv_nmos w=230u l=5u ng=23

* One inverter drives the BigFET gate. RC sits on its capacitor, so the pMOS is already on
* when the rail jumps from an unpowered start.
xp GATE RC VDD_ESD VDD_ESD sg13_hv_pmos w=1280u l=0.5u ng=128
xn GATE RC VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10

* Couple the first nanosecond of the rail edge into the gate, before the pMOS has
* charged it. The pMOS is inverted while the gate sits below the rail.
xcouple1 VDD_ESD GATE VDD_ESD VDD_ESD sg13_hv_pmos w=230u l=5u ng=23
xcouple2 VDD_ESD GATE VDD_ESD VDD_ESD sg13_hv_pmos w=230u l=5u ng=23
xcouple3 VDD_ESD GATE VDD_ESD VDD_ESD sg13_hv_pmos w=230u l=5u ng=23
xcouple4 VDD_ESD GATE VDD_ESD VDD_ESD sg13_hv_pmos w=230u l=5u ng=23

* Hold the gate low at the foot of a slow supply ramp, where the inverter's nMOS is
* still off. It must stay weak against the pMOS in the tail of a discharge.
xpulldown1 GATE p1 VSS rppd w=0.5u l=46u
xpulldown2 p1 p2 VSS rppd w=0.5u l=46u
xpulldown3 p2 VSS VSS rppd w=0.5u l=46u

* BigFET, ten columns of 127 fingers
xbig1 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig2 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig3 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig4 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig5 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig6 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig7 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig8 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig9 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig10 VDD_ESD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
.ends clamp_esdbus

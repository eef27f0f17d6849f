* clamp_vdd
.subckt clamp_vdd VDD VDD_ESD VSS

* RC trigger, about 150 kOhm and 10 pF
xr1 VDD r1 VSS rppd w=0.5u l=24u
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
xp GATE RC VDD VDD sg13_hv_pmos w=1280u l=0.5u ng=128
xn GATE RC VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10

* Hold the gate low at the foot of a slow supply ramp, where the inverter's nMOS is
* still off. It must stay weak against the pMOS in the tail of a discharge.
xpulldown1 GATE p1 VSS rppd w=0.5u l=46u
xpulldown2 p1 p2 VSS rppd w=0.5u l=46u
xpulldown3 p2 VSS VSS rppd w=0.5u l=46u

* BigFET, five columns of 127 fingers
xbig1 VDD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig2 VDD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig3 VDD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig4 VDD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127
xbig5 VDD GATE VSS VSS sg13_hv_nmos w=1270u l=0.6u ng=127

* Return bank from VSS to VDD: anodes on VSS, cathodes and guard rings on VDD
xbank1 VDD VDD VSS diodevss_4kv
xbank2 VDD VDD VSS diodevss_4kv
xbank3 VDD VDD VSS diodevss_4kv
xbank4 VDD VDD VSS diodevss_4kv
xbank5 VDD VDD VSS diodevss_4kv
xbank6 VDD VDD VSS diodevss_4kv
xbank7 VDD VDD VSS diodevss_4kv
xbank8 VDD VDD VSS diodevss_4kv
xbank9 VDD VDD VSS diodevss_4kv
xbank10 VDD VDD VSS diodevss_4kv
xbank11 VDD VDD VSS diodevss_4kv
xbank12 VDD VDD VSS diodevss_4kv
xbank13 VDD VDD VSS diodevss_4kv
xbank14 VDD VDD VSS diodevss_4kv
xbank15 VDD VDD VSS diodevss_4kv
xbank16 VDD VDD VSS diodevss_4kv
xbank17 VDD VDD VSS diodevss_4kv
xbank18 VDD VDD VSS diodevss_4kv
.ends clamp_vdd

* iosafe_in
.subckt iosafe_in PAD Y VDD VDD_ESD VSS

* D3, from the pad into VDD_ESD: twelve diodevdd_4kv
xd3_1 VDD_ESD PAD VSS diodevdd_4kv
xd3_2 VDD_ESD PAD VSS diodevdd_4kv
xd3_3 VDD_ESD PAD VSS diodevdd_4kv
xd3_4 VDD_ESD PAD VSS diodevdd_4kv
xd3_5 VDD_ESD PAD VSS diodevdd_4kv
xd3_6 VDD_ESD PAD VSS diodevdd_4kv
xd3_7 VDD_ESD PAD VSS diodevdd_4kv
xd3_8 VDD_ESD PAD VSS diodevdd_4kv
xd3_9 VDD_ESD PAD VSS diodevdd_4kv
xd3_10 VDD_ESD PAD VSS diodevdd_4kv
xd3_11 VDD_ESD PAD VSS diodevdd_4kv
xd3_12 VDD_ESD PAD VSS diodevdd_4kv

* DN, from VSS to the pad, with their n-well guard rings on VDD
xdn_1 VDD PAD VSS diodevss_4kv
xdn_2 VDD PAD VSS diodevss_4kv
xdn_3 VDD PAD VSS diodevss_4kv
xdn_4 VDD PAD VSS diodevss_4kv

* D1 charges VDD_ESD from VDD, and blocks it while VDD is off
xd1 VDD_ESD VDD VSS diodevdd_2kv

* Input pair of the scheme, 49 fingers each. Mp_in has its gate, source and n-well on
* VDD_ESD, so that no junction of the pad reaches VDD.
xmp_in1 PAD VDD_ESD VDD_ESD VDD_ESD sg13_hv_pmos w=250u l=0.5u ng=25
xmp_in2 PAD VDD_ESD VDD_ESD VDD_ESD sg13_hv_pmos w=240u l=0.5u ng=24
xmn_in1 PAD VSS VSS VSS sg13_hv_nmos w=250u l=0.6u ng=25
xmn_in2 PAD VSS VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24

* Second stage: series rppd of about 200 Ohm, a gate-grounded nMOS, and a pMOS with gate and
* source on VDD_ESD as the upper clamp
xrs PAD GIN VSS rppd w=2u l=1.3u
xmg GIN VSS VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
xmu GIN VDD_ESD VDD_ESD VDD_ESD sg13_hv_pmos w=8u l=0.5u ng=2

* Receiver on VDD, two inverters, so that Y follows PAD
xmn_rx1 YN GIN VSS VSS sg13_hv_nmos w=2u l=0.6u
xmp_rx1 YN GIN VDD VDD sg13_hv_pmos w=4u l=0.5u
xmn_rx2 Y YN VSS VSS sg13_hv_nmos w=4u l=0.6u
xmp_rx2 Y YN VDD VDD sg13_hv_pmos w=8u l=0.5u
.ends iosafe_in

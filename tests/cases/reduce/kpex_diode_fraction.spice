*********************************************************
*** klayout-pex form with a diode line of m=1.5
*********************************************************

.SUBCKT clamp_vdd GATE RC VDD VSS VDD_ESD
X$1 VSS RC VSS VSS sg13_hv_nmos w=1e-05 l=5e-06 as=3.4e-12 ad=1.9e-12
+ ps=2.068e-05 pd=1.038e-05
X$2 VSS RC VSS VSS sg13_hv_nmos w=1e-05 l=5e-06 as=1.9e-12 ad=1.9e-12
+ ps=1.038e-05 pd=1.038e-05
X$3 VSS RC VSS VSS sg13_hv_nmos w=1e-05 l=5e-06 as=1.9e-12 ad=1.9e-12
+ ps=1.038e-05 pd=1.038e-05
X$4 VDD GATE VSS VSS sg13_hv_nmos w=1e-05 l=6e-07 as=1.9e-12 ad=1.9e-12 ps=1.038e-05 pd=1.038e-05
X$5 VDD GATE VSS VSS sg13_hv_nmos w=1e-05 l=6e-07 as=1.9e-12 ad=1.9e-12 ps=1.038e-05 pd=1.038e-05
X$6 VDD GATE VSS VSS sg13_hv_nmos w=1e-05 l=6e-07 as=1.9e-12 ad=1.9e-12 ps=1.038e-05 pd=1.038e-05
X$7 GATE RC VDD VDD sg13_hv_pmos w=1e-05 l=5e-07 as=1.9e-12 ad=1.9e-12
+ ps=1.038e-05 pd=1.038e-05
X$8 VDD VDD VSS diodevss_4kv m=1
X$9 VDD VDD VSS diodevss_4kv m=1.5
X$10 \$I5 VDD VSS diodevss_4kv m=1
X$11 VDD VDD VSS diodevss_4kv m=1
X$12 VDD VDD VSS diodevdd_4kv m=1
X$13 VDD VDD VSS diodevss_4kv m=2
X$14 \$6 VDD VSS rppd w=5e-07 l=2.4e-05 ps=0 b=0 m=1
X$15 \$6 RC VSS rppd w=5e-07 l=2.4e-05 ps=0 b=0 m=1
Cext_1 GATE RC 64.2917f
Cext_2 VDD VSS 818.582f
Cext_3 \$I5 VDD 0.239458f
Cext_4 VDD_ESD VSS 16.3536f
.ENDS clamp_vdd

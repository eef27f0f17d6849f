* a finger that already carries M=1
.subckt clamp_vdd VDD VDD_ESD VSS
X0 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X1 VDD n2 gate VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X3 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X4 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=1
X5 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.7u pre_layout=0
X6 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.6u pre_layout=0
X7 VDD_ESD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X8 VDD n1 VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X9 VDD gate VDD_ESD VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X10 VDD gate VSS VDD_ESD sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X11 VSS gate VDD VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X12 VDD gate VSS VSS sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X13 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u pre_layout=0 ad=1.9p pd=10.38u as=1.9p ps=10.38u
X14 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u
X15 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0 M=1
X16 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u
+ as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X17 VDD n2 gate VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X18 VDD gate VSS VSS sg13_hv_nmos ad=1.90p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X19 VSS rc VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=5u pre_layout=0
X20 VSS rc VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=5u pre_layout=0
X111 net_1 net_2 VSS rppd l=24u w=0.5u
X112 VDD net_1 VSS rppd l=24u w=0.5u
X113 net_2 rc VSS rppd l=24u w=0.5u
Cw0 VDD VDD_ESD 3.5428e-13
Cw1 VDD VSS 9.9471e-13
Cw2 VDD gate 4.3437e-13
* a comment between the capacitors

Cw3 gate n2 5.1757e-14
Rfloat0 net_9 0 1e15
.ends clamp_vdd

* MOS with a missing bulk node
.subckt clamp_vdd VDD VDD_ESD VSS
xbig1 VDD GATE VSS sg13_hv_nmos w=1000u l=0.6u ng=100
.ends clamp_vdd

* cut-off schematic
.subckt clamp_vdd VDD VDD_ESD VSS
xbig1 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100

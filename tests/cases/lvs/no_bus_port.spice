* clamp_vdd without the VDD_ESD port
.subckt clamp_vdd VDD VSS
xbank1 VDD VDD VSS diodevss_4kv
.ends clamp_vdd

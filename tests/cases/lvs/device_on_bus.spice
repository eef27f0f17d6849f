* clamp_vdd with a diode on the pass-through bus
.subckt clamp_vdd VDD VDD_ESD VSS
xbank1 VDD VDD VSS diodevss_4kv
xbus VDD_ESD VDD_ESD VSS diodevss_4kv
.ends clamp_vdd

* padrow_in
.subckt padrow_in PAD1 Y1 PAD2 Y2 VDD VDD_ESD VSS

* blocks west to east, abutted on the three buses
xesdbus VDD VDD_ESD VSS clamp_esdbus
xpad1 PAD1 Y1 VDD VDD_ESD VSS iosafe_in
xvdd VDD VDD_ESD VSS clamp_vdd
xpad2 PAD2 Y2 VDD VDD_ESD VSS iosafe_in
.ends padrow_in

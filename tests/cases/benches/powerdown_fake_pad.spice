* fake pad for the first host edge: one diode from PAD to VDD_ESD and 1 pF of bus, for the
* stand-in's fake clamps

.model fake_d3 d (is=1e-14 n=1)

.subckt iosafe_in PAD Y VDD VDD_ESD VSS
dd3 PAD VDD_ESD fake_d3
cbus VDD_ESD VSS 1p
rload Y VSS 1meg
.ends iosafe_in

*********************************************************
*** klayout-pex resistance-only form: one DN diode fed through two
*** resistors in series, 0.5 + 1.5 = 2 Ohm from PAD to its PAD terminal
*********************************************************

.SUBCKT iosafe_in PAD VDD VSS
X$1 VDD.P0.Metal1 PAD.P0.Metal2 VSS.P0.Metal1 diodevss_4kv m=1
Rext_1 PAD PAD.$0.Metal2 0.5
Rext_2 PAD.$0.Metal2 PAD.P0.Metal2 1.5
Rext_3 VDD VDD.P0.Metal1 0.25
Rext_4 VSS VSS.P0.Metal1 0.125
.ENDS iosafe_in

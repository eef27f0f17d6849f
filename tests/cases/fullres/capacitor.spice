*********************************************************
*** klayout-pex form of another mode, with a coupling capacitor among the
*** resistors, which a resistance-only reader must refuse
*********************************************************

.SUBCKT iosafe_in PAD VSS
X$1 VDD.P0.Metal1 PAD.P0.Metal2 VSS.P0.Metal1 diodevss_4kv m=1
Rext_1 PAD PAD.$0.Metal2 0.5
Rext_2 PAD.$0.Metal2 PAD.P0.Metal2 1.5
Cext_1 PAD VSS 1.2f
.ENDS iosafe_in

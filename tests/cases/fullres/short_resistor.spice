*********************************************************
*** klayout-pex resistance-only form, with a resistor that lost a node
*********************************************************

.SUBCKT iosafe_in PAD VSS
X$1 VDD.P0.Metal1 PAD.P0.Metal2 VSS.P0.Metal1 diodevss_4kv m=1
Rext_1 PAD PAD.$0.Metal2 0.5
Rext_2 PAD.P0.Metal2 1.5
.ENDS iosafe_in

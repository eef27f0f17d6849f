*********************************************************
*** klayout-pex resistance-only form: X$2's VDD_ESD terminal is on an island
*** of its net that no resistor joins to the pin, X$3's on no resistor at all,
*** and X$3's VSS terminal sits on the VSS port node, as a bulk on a well does
*********************************************************

.SUBCKT iosafe_in PAD VDD_ESD VSS
X$1 VDD_ESD.P0.Metal1 PAD.P0.Metal2 VSS.P0.Metal1 diodevdd_4kv m=1
X$2 VDD_ESD.P1.Metal1 PAD.P1.Metal2 VSS.P1.Metal1 diodevdd_4kv m=1
X$3 VDD_ESD.P2.Metal1 PAD.P2.Metal2 VSS diodevdd_4kv m=1
Rext_1 VDD_ESD VDD_ESD.P0.Metal1 0.5
Rext_2 VDD_ESD.$0.Metal1 VDD_ESD.P1.Metal1 0.5
Rext_3 PAD PAD.P0.Metal2 1
Rext_4 PAD PAD.P1.Metal2 1
Rext_5 PAD PAD.P2.Metal2 1
.ENDS iosafe_in

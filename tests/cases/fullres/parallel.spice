*********************************************************
*** klayout-pex resistance-only form: the pin joined by 3 || 6 = 2 Ohm,
*** then 4 Ohm to X$1 and 12 Ohm to X$2. Both shorted, 2 + 4 || 12 = 5 Ohm;
*** X$1 alone 6 Ohm, X$2 alone 14 Ohm. The MOS finger hangs off X$1's
*** terminal and its gate net is an island, so neither carries current.
*********************************************************

.SUBCKT iosafe_in PAD VDD_ESD VSS
X$1 VDD_ESD.P0.Metal1 PAD.P0.Metal2 VSS.P0.Metal1 diodevdd_4kv m=1
X$2 VDD_ESD.P1.Metal1 PAD.P1.Metal2 VSS.P1.Metal1 diodevdd_4kv m=1
X$3 PAD.P2.nSD \$5 VSS.P2.nSD VSS sg13_hv_nmos w=1e-05 l=6e-07
+ as=3.4e-12 ad=1.9e-12 ps=2.068e-05 pd=1.038e-05
Rext_1 PAD PAD.$0.Metal2 3
Rext_2 PAD PAD.$0.Metal2 6
Rext_3 PAD.$0.Metal2 PAD.P0.Metal2 4
Rext_4 PAD.$0.Metal2 PAD.P1.Metal2 12
Rext_5 PAD.P0.Metal2 PAD.P2.nSD 17
Rext_6 \$5 \$5.$0.GatPoly 13.7666666667
.ENDS iosafe_in

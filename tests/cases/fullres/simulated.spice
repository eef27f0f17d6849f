*********************************************************
*** klayout-pex resistance-only form with the labelled inner net GIN among the ports, in
*** klayout-pex's own order, one resistor on TopMetal1, one on Metal2 and one across a via
*********************************************************

.SUBCKT iosafe_in PAD VDD_ESD VDD Y GIN VSS
X$1 VDD_ESD.P0.Metal1 PAD.P0.Metal2 VSS.P0.Metal1 diodevdd_4kv m=1
X$2 PAD.P2.nSD \$5 VSS.P2.nSD VSS sg13_hv_nmos w=1e-05 l=6e-07
+ as=3.4e-12 ad=1.9e-12 ps=2.068e-05 pd=1.038e-05
Rext_1 PAD.$0.TopMetal1 PAD.$1.TopMetal1 0.5
Rext_2 PAD.$1.TopMetal1 PAD.P0.Metal2 2
Rext_3 PAD.P0.Metal2 PAD.P2.nSD 17
Rext_4 GIN GIN.$0.GatPoly 13.7666666667
.ENDS iosafe_in

* small, reduced netlist of two finger orders and a capacitor MOS
.subckt small D S G
X1 D G S S sg13_hv_nmos w=10u l=0.6u m=3
X2 S G D S sg13_hv_nmos w=10u l=0.6u
X3 G D S S sg13_hv_nmos w=10u l=5u m=4
C1 D S 1f
.ends

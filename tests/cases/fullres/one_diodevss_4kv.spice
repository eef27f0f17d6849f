* one diodevss_4kv, for the terminal that the kit's LVS deck gives it
.SUBCKT one_diode VDD PAD VSS
X1 VDD PAD VSS diodevss_4kv m=1
.ENDS

* fake iosafe_in for the stress_in decks: the kit's D3, DN and D1 as in the pad, with GIN and
* YN held at set multiples of the pad against VSS
* the test sets fake_gin and fake_yn

.subckt iosafe_in PAD Y VDD VDD_ESD VSS
xd3 VDD_ESD PAD VSS diodevdd_4kv m=12
xdn VDD PAD VSS diodevss_4kv m=4
xd1 VDD_ESD VDD VSS diodevdd_2kv
egin GIN VSS PAD VSS {fake_gin}
eyn YN VSS PAD VSS {fake_yn}
ry Y VSS 1meg
.ends iosafe_in

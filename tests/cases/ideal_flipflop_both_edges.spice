* Ideal flip-flop that takes D on both clock edges
* A copy of CKN runs through 1 kohm into 1 pF, and a switch from D to the
* storage node closes while the copy and CKN differ by more than a sixteenth
* of the supply, which is about 2 ns after each edge of CKN. The data that
* comes on the falling edge therefore reaches Q at once.
.subckt damask_c2dff_1 D CKN CKNB CKP CKPB Q VDD VSS
bcopy copy vss v = v(ckn)
rlate copy late 1k
clate late vss 1p
bwindow window vss v = abs(v(ckn) - v(late))
stake d sf window vss takes
csf sf vss 1p
bq q vss v = v(sf)
.model takes sw vt={vdd / 16} vh=0 ron=100 roff=1e12
.ends

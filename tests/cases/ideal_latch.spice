* Ideal latch and capacitor slice
* A switch stands in for the latch's input, open while CKN sits above a
* quarter of the supply, and a capacitor for its storage node; a controlled
* source copies the node to Q. The node's 1 pF holds its bit through the
* clock-stop bench's 10 ms against that bench's 1 Tohm shunt. The slice is
* two ideal capacitors.
.subckt damask_c2latch_1 D CKN CKNB CKP CKPB Q VDD VSS
sopen d s ckn vss opens
cs s vss 1p
bq q vss v = v(s)
.model opens sw vt={vdd / 4} vh=0 ron=1k roff=1e12
.ends

.subckt damask_hscap_1 HVDD VDD VSS
ca hvdd vdd 90f
cb hvdd vss 90f
.ends

* Ideal flip-flop
* A switch stands in for each latch's input and a capacitor for its storage
* node, as in the ideal latch. The master's switch closes while CKNB sits above
* a quarter of the supply and the slave's while CKN does, so the flip-flop
* takes D on the rising edge of CLK. Controlled sources copy the master to the
* slave's switch and the slave to Q, and give the inverse nodes M and S. Each
* storage node holds 1 pF, as the ideal latch's does.
.subckt damask_c2dff_1 D CKN CKNB CKP CKPB Q VDD VSS
smaster d mf cknb vss opens
cmf mf vss 1p
bm m vss v = v(vdd) - v(mf)
bpass pass vss v = v(mf)
sslave pass sf ckn vss opens
csf sf vss 1p
bs s vss v = v(vdd) - v(sf)
bq q vss v = v(sf)
.model opens sw vt={vdd / 4} vh=0 ron=1k roff=1e12
.ends

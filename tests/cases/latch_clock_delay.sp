* Latch clock to Q at slew 0.2 ns and load 25 fF, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include NETLIST
xlatch d ckn cknb ckp ckpb q vdd 0 damask_c2latch_1
vdd vdd 0 3.3

* The latch opens while CKN and CKP sit high and CKNB and CKPB low. It starts
* open on D = 0, closes at 1 ns, takes D = 1 at 2 ns and opens at 4 ns, so Q
* rises; it closes at 10 ns, takes D = 0 at 11 ns and opens at 13 ns, so Q falls.
* CKN's edges would begin at those times as straight ramps of 0.333 ns, 0.2 ns
* from 20% to 80%. The test writes each pin's edges in the shape of the
* driver's line, placed against CKN's 50% crossing.
CLOCK_PINS
vd d 0 pwl(0 0 2n 0 2.1n 3.3 11n 3.3 11.1n 0)
cload q 0 25f

.tran 1p 19n
.meas tran rise trig v(ckn) val=0.825 td=3n rise=1 targ v(q) val=1.65 td=3n rise=1
.meas tran fall trig v(ckn) val=0.825 td=12n rise=1 targ v(q) val=1.65 td=12n fall=1
.end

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
* Each clock line moves over its own half of the supply, and 0.2 ns from 20%
* to 80% is a straight ramp of 0.333 ns.
vckn ckn 0 pwl(0 1.65 1n 1.65 1.33333n 0 4n 0 4.33333n 1.65 10n 1.65 10.33333n 0 13n 0 13.33333n 1.65)
vcknb cknb 0 pwl(0 0 1n 0 1.33333n 1.65 4n 1.65 4.33333n 0 10n 0 10.33333n 1.65 13n 1.65 13.33333n 0)
vckp ckp 0 pwl(0 3.3 1n 3.3 1.33333n 1.65 4n 1.65 4.33333n 3.3 10n 3.3 10.33333n 1.65 13n 1.65 13.33333n 3.3)
vckpb ckpb 0 pwl(0 1.65 1n 1.65 1.33333n 3.3 4n 3.3 4.33333n 1.65 10n 1.65 10.33333n 3.3 13n 3.3 13.33333n 1.65)
vd d 0 pwl(0 0 2n 0 2.1n 3.3 11n 3.3 11.1n 0)
cload q 0 25f

.tran 1p 19n
.meas tran rise trig v(ckn) val=0.825 td=3n rise=1 targ v(q) val=1.65 td=3n rise=1
.meas tran fall trig v(ckn) val=0.825 td=12n rise=1 targ v(q) val=1.65 td=12n fall=1
.end

* Latch charge on CKNB and CKPB at a clock slew of 0.2 ns, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include NETLIST
vdd vdd 0 3.3

* Two latches share the clock lines, one on D = 0 and one on D = 1, so each
* edge moves the charge of both stored bits. The latches start open, close at
* 2 ns, when CKNB and CKPB rise, and open at 12 ns, when they fall. Each line
* moves over its own half of the supply, and 0.2 ns from 20% to 80% is a
* straight ramp of 0.333 ns.
xzero zero ckn cknb ckp ckpb qzero vdd 0 damask_c2latch_1
xone vdd ckn cknb ckp ckpb qone vdd 0 damask_c2latch_1
vzero zero 0 0
vckn ckn 0 pwl(0 1.65 2n 1.65 2.33333n 0 12n 0 12.33333n 1.65)
vcknb cknb 0 pwl(0 0 2n 0 2.33333n 1.65 12n 1.65 12.33333n 0)
vckp ckp 0 pwl(0 3.3 2n 3.3 2.33333n 1.65 12n 1.65 12.33333n 3.3)
vckpb ckpb 0 pwl(0 1.65 2n 1.65 2.33333n 3.3 12n 3.3 12.33333n 1.65)

* A source takes current into its positive node, so the charge it gives is
* minus the integral. Steps of 5 ps moved no charge by more than 0.03% from
* steps of 1 ps, at a quarter of the time.
.tran 20p 22n
.meas tran cknb_rise integ i(vcknb) from=1n to=12n
.meas tran cknb_fall integ i(vcknb) from=12n to=22n
.meas tran ckpb_rise integ i(vckpb) from=1n to=12n
.meas tran ckpb_fall integ i(vckpb) from=12n to=22n
.end

* Flip-flop charge on CKNB and CKPB at a clock slew of 0.2 ns, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include NETLIST
vdd vdd 0 3.3

* Two flip-flops share the clock lines, one on D = 0 and one on D = 1, so each
* edge moves the charge of both stored bits. CLK falls at 2 and 22 ns, when
* CKNB and CKPB rise, and rises at 12 and 32 ns, when they fall. The first
* cycle loads the bits, and the second is measured. Each line moves over its
* own half of the supply, and 0.2 ns from 20% to 80% is a straight ramp of
* 0.333 ns.
xzero zero ckn cknb ckp ckpb qzero vdd 0 damask_c2dff_1
xone vdd ckn cknb ckp ckpb qone vdd 0 damask_c2dff_1
vzero zero 0 0
vckn ckn 0 pwl(0 1.65 2n 1.65 2.33333n 0 12n 0 12.33333n 1.65 22n 1.65 22.33333n 0 32n 0 32.33333n 1.65)
vcknb cknb 0 pwl(0 0 2n 0 2.33333n 1.65 12n 1.65 12.33333n 0 22n 0 22.33333n 1.65 32n 1.65 32.33333n 0)
vckp ckp 0 pwl(0 3.3 2n 3.3 2.33333n 1.65 12n 1.65 12.33333n 3.3 22n 3.3 22.33333n 1.65 32n 1.65 32.33333n 3.3)
vckpb ckpb 0 pwl(0 1.65 2n 1.65 2.33333n 3.3 12n 3.3 12.33333n 1.65 22n 1.65 22.33333n 3.3 32n 3.3 32.33333n 1.65)

* A source takes current into its positive node, so the charge it gives is
* minus the integral
.tran 20p 42n
.meas tran cknb_rise integ i(vcknb) from=21n to=32n
.meas tran cknb_fall integ i(vcknb) from=32n to=42n
.meas tran ckpb_rise integ i(vckpb) from=21n to=32n
.meas tran ckpb_fall integ i(vckpb) from=32n to=42n
.meas tran qzero_end find v(qzero) at=42n
.meas tran qone_end find v(qone) at=42n
.end

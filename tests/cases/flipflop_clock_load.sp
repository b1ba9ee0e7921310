* Clock-pin charge of real flip-flops and of their clocked devices alone, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include NETLIST
.include MODEL
vdd vdd 0 3.3

* Two real flip-flops, one on D = 0 and one on D = 1, on one set of lines,
* and two modelled ones on a second set, driven alike. CLK falls at 2 and
* 22 ns and rises at 12 and 32 ns; the second cycle is measured.
xzero zero ckn cknb ckp ckpb qzero vdd 0 damask_c2dff_1
xone vdd ckn cknb ckp ckpb qone vdd 0 damask_c2dff_1
xmodel mckn mcknb mckp mckpb vdd 0 damask_c2dff_1_clock_load m=2
vzero zero 0 0
vckn ckn 0 pwl(0 1.65 2n 1.65 2.33333n 0 12n 0 12.33333n 1.65 22n 1.65 22.33333n 0 32n 0 32.33333n 1.65)
vcknb cknb 0 pwl(0 0 2n 0 2.33333n 1.65 12n 1.65 12.33333n 0 22n 0 22.33333n 1.65 32n 1.65 32.33333n 0)
vckp ckp 0 pwl(0 3.3 2n 3.3 2.33333n 1.65 12n 1.65 12.33333n 3.3 22n 3.3 22.33333n 1.65 32n 1.65 32.33333n 3.3)
vckpb ckpb 0 pwl(0 1.65 2n 1.65 2.33333n 3.3 12n 3.3 12.33333n 1.65 22n 1.65 22.33333n 3.3 32n 3.3 32.33333n 1.65)
vmckn mckn 0 pwl(0 1.65 2n 1.65 2.33333n 0 12n 0 12.33333n 1.65 22n 1.65 22.33333n 0 32n 0 32.33333n 1.65)
vmcknb mcknb 0 pwl(0 0 2n 0 2.33333n 1.65 12n 1.65 12.33333n 0 22n 0 22.33333n 1.65 32n 1.65 32.33333n 0)
vmckp mckp 0 pwl(0 3.3 2n 3.3 2.33333n 1.65 12n 1.65 12.33333n 3.3 22n 3.3 22.33333n 1.65 32n 1.65 32.33333n 3.3)
vmckpb mckpb 0 pwl(0 1.65 2n 1.65 2.33333n 3.3 12n 3.3 12.33333n 1.65 22n 1.65 22.33333n 3.3 32n 3.3 32.33333n 1.65)

* Charge each source takes over the falling and the rising edge of CLK
.tran 20p 42n
.meas tran ckn_fall integ i(vckn) from=21n to=32n
.meas tran ckn_rise integ i(vckn) from=32n to=42n
.meas tran cknb_fall integ i(vcknb) from=21n to=32n
.meas tran cknb_rise integ i(vcknb) from=32n to=42n
.meas tran ckp_fall integ i(vckp) from=21n to=32n
.meas tran ckp_rise integ i(vckp) from=32n to=42n
.meas tran ckpb_fall integ i(vckpb) from=21n to=32n
.meas tran ckpb_rise integ i(vckpb) from=32n to=42n
.meas tran model_ckn_fall integ i(vmckn) from=21n to=32n
.meas tran model_ckn_rise integ i(vmckn) from=32n to=42n
.meas tran model_cknb_fall integ i(vmcknb) from=21n to=32n
.meas tran model_cknb_rise integ i(vmcknb) from=32n to=42n
.meas tran model_ckp_fall integ i(vmckp) from=21n to=32n
.meas tran model_ckp_rise integ i(vmckp) from=32n to=42n
.meas tran model_ckpb_fall integ i(vmckpb) from=21n to=32n
.meas tran model_ckpb_rise integ i(vmckpb) from=32n to=42n
.meas tran qzero_end find v(qzero) at=42n
.meas tran qone_end find v(qone) at=42n
.end

* Inverter delay at slew 0.2 ns and load 25 fF, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include NETLIST
xinv in out vdd 0 damask_inv_1
vdd vdd 0 3.3

* 0.2 ns from 20% to 80% is a straight ramp of 0.333 ns
vin in 0 pwl(0 0 1n 0 1.33333n 3.3 8n 3.3 8.33333n 0)
cload out 0 25f

.tran 1p 16n
.meas tran fall trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
.meas tran rise trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
.end

* Inverter delay at a fanout of four, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include NETLIST
vdd vdd 0 3.3

* A chain of five stages, each driving the next and three more inverters.
* Each of those three drives about 18 fF, four inputs of the inverter, so
* that every gate on a stage's output sees a load like its own. The third
* stage is measured: it takes the slew of a stage at fanout four and gives
* its output to a load of four.
vin in 0 pwl(0 0 1n 0 1.1n 3.3 6n 3.3 6.1n 0)
xs1 in n1 vdd 0 damask_inv_1
xs2 n1 n2 vdd 0 damask_inv_1
xs3 n2 n3 vdd 0 damask_inv_1
xs4 n3 n4 vdd 0 damask_inv_1
xs5 n4 n5 vdd 0 damask_inv_1
xd1a n1 d1a vdd 0 damask_inv_1
xd1b n1 d1b vdd 0 damask_inv_1
xd1c n1 d1c vdd 0 damask_inv_1
xd2a n2 d2a vdd 0 damask_inv_1
xd2b n2 d2b vdd 0 damask_inv_1
xd2c n2 d2c vdd 0 damask_inv_1
xd3a n3 d3a vdd 0 damask_inv_1
xd3b n3 d3b vdd 0 damask_inv_1
xd3c n3 d3c vdd 0 damask_inv_1
xd4a n4 d4a vdd 0 damask_inv_1
xd4b n4 d4b vdd 0 damask_inv_1
xd4c n4 d4c vdd 0 damask_inv_1
cd1a d1a 0 18f
cd1b d1b 0 18f
cd1c d1c 0 18f
cd2a d2a 0 18f
cd2b d2b 0 18f
cd2c d2c 0 18f
cd3a d3a 0 18f
cd3b d3b 0 18f
cd3c d3c 0 18f
cd4a d4a 0 18f
cd4b d4b 0 18f
cd4c d4c 0 18f
cn5 n5 0 18f

.tran 1p 12n
.meas tran fall trig v(n2) val=1.65 rise=1 targ v(n3) val=1.65 fall=1
.meas tran rise trig v(n2) val=1.65 fall=1 targ v(n3) val=1.65 rise=1
.end

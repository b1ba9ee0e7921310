* Skew of the clock lines at the latches of the routed hsreg8
* The driver sits on OpenRCX's extraction of hsreg8's routed clock nets, which
* make block writes, with each of the block's eight latches on its own pins.
* HVDD is held at VDD/2 and D at 0.
.include ../build/block/hsreg8/hsreg8_clocknet.sp
.param period=20n

* Supplies, and CLK first rising at 10 ns
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
vhvdd hvdd 0 {vdd/2}
vd d 0 0

* Each master takes the bit of the slave before it directly, without the
* block's NAND2 and inverter between bits, as in blockrail.sp
xdriver driver_clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xnetwork driver_clk ckn cknb ckp ckpb hvdd clk vdd vss q bit1 bit2 bit3 d bit1 bit2 bit3 hsreg8_clocknet

* A 1 Tohm shunt on every node, as in blockrail.sp
.option rshunt=1e12

.control
* Keep only the supply and the clock pins. damask.network names each latch's
* pin node INSTANCE_PIN after hsreg8's instances master_0 to master_3 and
* slave_0 to slave_3. A master takes the lines crossed, so master_0_ckn
* carries CKNB. damask.skew maps each pin back to its line.
save vdd v(xnetwork.master_0_ckn) v(xnetwork.master_0_cknb) v(xnetwork.master_0_ckp) v(xnetwork.master_0_ckpb) v(xnetwork.master_1_ckn) v(xnetwork.master_1_cknb) v(xnetwork.master_1_ckp) v(xnetwork.master_1_ckpb) v(xnetwork.master_2_ckn) v(xnetwork.master_2_cknb) v(xnetwork.master_2_ckp) v(xnetwork.master_2_ckpb) v(xnetwork.master_3_ckn) v(xnetwork.master_3_cknb) v(xnetwork.master_3_ckp) v(xnetwork.master_3_ckpb) v(xnetwork.slave_0_ckn) v(xnetwork.slave_0_cknb) v(xnetwork.slave_0_ckp) v(xnetwork.slave_0_ckpb) v(xnetwork.slave_1_ckn) v(xnetwork.slave_1_cknb) v(xnetwork.slave_1_ckp) v(xnetwork.slave_1_ckpb) v(xnetwork.slave_2_ckn) v(xnetwork.slave_2_cknb) v(xnetwork.slave_2_ckp) v(xnetwork.slave_2_ckpb) v(xnetwork.slave_3_ckn) v(xnetwork.slave_3_cknb) v(xnetwork.slave_3_ckp) v(xnetwork.slave_3_ckpb) ckn cknb ckp ckpb
tran 1p 100n 0 5p

* The middle of each swing
let nmos_level = v(vdd)[0] / 4
let pmos_level = 3 * v(vdd)[0] / 4

* Each pin's first crossing after CLK rises at 70 ns and falls at 80 ns, at
* the eight latches and at the driver's outputs. Each measure's own line goes
* to /dev/null, so that signoff shows only the figures of damask.skew.
meas tran t_master_0_ckn_rise when v(xnetwork.master_0_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_0 pin=ckn edge=rise at=$&t_master_0_ckn_rise"
meas tran t_master_0_ckn_fall when v(xnetwork.master_0_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_0 pin=ckn edge=fall at=$&t_master_0_ckn_fall"
meas tran t_master_0_cknb_rise when v(xnetwork.master_0_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_0 pin=cknb edge=rise at=$&t_master_0_cknb_rise"
meas tran t_master_0_cknb_fall when v(xnetwork.master_0_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_0 pin=cknb edge=fall at=$&t_master_0_cknb_fall"
meas tran t_master_0_ckp_rise when v(xnetwork.master_0_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_0 pin=ckp edge=rise at=$&t_master_0_ckp_rise"
meas tran t_master_0_ckp_fall when v(xnetwork.master_0_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_0 pin=ckp edge=fall at=$&t_master_0_ckp_fall"
meas tran t_master_0_ckpb_rise when v(xnetwork.master_0_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_0 pin=ckpb edge=rise at=$&t_master_0_ckpb_rise"
meas tran t_master_0_ckpb_fall when v(xnetwork.master_0_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_0 pin=ckpb edge=fall at=$&t_master_0_ckpb_fall"
meas tran t_master_1_ckn_rise when v(xnetwork.master_1_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_1 pin=ckn edge=rise at=$&t_master_1_ckn_rise"
meas tran t_master_1_ckn_fall when v(xnetwork.master_1_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_1 pin=ckn edge=fall at=$&t_master_1_ckn_fall"
meas tran t_master_1_cknb_rise when v(xnetwork.master_1_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_1 pin=cknb edge=rise at=$&t_master_1_cknb_rise"
meas tran t_master_1_cknb_fall when v(xnetwork.master_1_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_1 pin=cknb edge=fall at=$&t_master_1_cknb_fall"
meas tran t_master_1_ckp_rise when v(xnetwork.master_1_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_1 pin=ckp edge=rise at=$&t_master_1_ckp_rise"
meas tran t_master_1_ckp_fall when v(xnetwork.master_1_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_1 pin=ckp edge=fall at=$&t_master_1_ckp_fall"
meas tran t_master_1_ckpb_rise when v(xnetwork.master_1_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_1 pin=ckpb edge=rise at=$&t_master_1_ckpb_rise"
meas tran t_master_1_ckpb_fall when v(xnetwork.master_1_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_1 pin=ckpb edge=fall at=$&t_master_1_ckpb_fall"
meas tran t_master_2_ckn_rise when v(xnetwork.master_2_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_2 pin=ckn edge=rise at=$&t_master_2_ckn_rise"
meas tran t_master_2_ckn_fall when v(xnetwork.master_2_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_2 pin=ckn edge=fall at=$&t_master_2_ckn_fall"
meas tran t_master_2_cknb_rise when v(xnetwork.master_2_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_2 pin=cknb edge=rise at=$&t_master_2_cknb_rise"
meas tran t_master_2_cknb_fall when v(xnetwork.master_2_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_2 pin=cknb edge=fall at=$&t_master_2_cknb_fall"
meas tran t_master_2_ckp_rise when v(xnetwork.master_2_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_2 pin=ckp edge=rise at=$&t_master_2_ckp_rise"
meas tran t_master_2_ckp_fall when v(xnetwork.master_2_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_2 pin=ckp edge=fall at=$&t_master_2_ckp_fall"
meas tran t_master_2_ckpb_rise when v(xnetwork.master_2_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_2 pin=ckpb edge=rise at=$&t_master_2_ckpb_rise"
meas tran t_master_2_ckpb_fall when v(xnetwork.master_2_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_2 pin=ckpb edge=fall at=$&t_master_2_ckpb_fall"
meas tran t_master_3_ckn_rise when v(xnetwork.master_3_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_3 pin=ckn edge=rise at=$&t_master_3_ckn_rise"
meas tran t_master_3_ckn_fall when v(xnetwork.master_3_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_3 pin=ckn edge=fall at=$&t_master_3_ckn_fall"
meas tran t_master_3_cknb_rise when v(xnetwork.master_3_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_3 pin=cknb edge=rise at=$&t_master_3_cknb_rise"
meas tran t_master_3_cknb_fall when v(xnetwork.master_3_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_3 pin=cknb edge=fall at=$&t_master_3_cknb_fall"
meas tran t_master_3_ckp_rise when v(xnetwork.master_3_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_3 pin=ckp edge=rise at=$&t_master_3_ckp_rise"
meas tran t_master_3_ckp_fall when v(xnetwork.master_3_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_3 pin=ckp edge=fall at=$&t_master_3_ckp_fall"
meas tran t_master_3_ckpb_rise when v(xnetwork.master_3_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=master_3 pin=ckpb edge=rise at=$&t_master_3_ckpb_rise"
meas tran t_master_3_ckpb_fall when v(xnetwork.master_3_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=master_3 pin=ckpb edge=fall at=$&t_master_3_ckpb_fall"
meas tran t_slave_0_ckn_rise when v(xnetwork.slave_0_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_0 pin=ckn edge=rise at=$&t_slave_0_ckn_rise"
meas tran t_slave_0_ckn_fall when v(xnetwork.slave_0_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_0 pin=ckn edge=fall at=$&t_slave_0_ckn_fall"
meas tran t_slave_0_cknb_rise when v(xnetwork.slave_0_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_0 pin=cknb edge=rise at=$&t_slave_0_cknb_rise"
meas tran t_slave_0_cknb_fall when v(xnetwork.slave_0_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_0 pin=cknb edge=fall at=$&t_slave_0_cknb_fall"
meas tran t_slave_0_ckp_rise when v(xnetwork.slave_0_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_0 pin=ckp edge=rise at=$&t_slave_0_ckp_rise"
meas tran t_slave_0_ckp_fall when v(xnetwork.slave_0_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_0 pin=ckp edge=fall at=$&t_slave_0_ckp_fall"
meas tran t_slave_0_ckpb_rise when v(xnetwork.slave_0_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_0 pin=ckpb edge=rise at=$&t_slave_0_ckpb_rise"
meas tran t_slave_0_ckpb_fall when v(xnetwork.slave_0_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_0 pin=ckpb edge=fall at=$&t_slave_0_ckpb_fall"
meas tran t_slave_1_ckn_rise when v(xnetwork.slave_1_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_1 pin=ckn edge=rise at=$&t_slave_1_ckn_rise"
meas tran t_slave_1_ckn_fall when v(xnetwork.slave_1_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_1 pin=ckn edge=fall at=$&t_slave_1_ckn_fall"
meas tran t_slave_1_cknb_rise when v(xnetwork.slave_1_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_1 pin=cknb edge=rise at=$&t_slave_1_cknb_rise"
meas tran t_slave_1_cknb_fall when v(xnetwork.slave_1_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_1 pin=cknb edge=fall at=$&t_slave_1_cknb_fall"
meas tran t_slave_1_ckp_rise when v(xnetwork.slave_1_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_1 pin=ckp edge=rise at=$&t_slave_1_ckp_rise"
meas tran t_slave_1_ckp_fall when v(xnetwork.slave_1_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_1 pin=ckp edge=fall at=$&t_slave_1_ckp_fall"
meas tran t_slave_1_ckpb_rise when v(xnetwork.slave_1_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_1 pin=ckpb edge=rise at=$&t_slave_1_ckpb_rise"
meas tran t_slave_1_ckpb_fall when v(xnetwork.slave_1_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_1 pin=ckpb edge=fall at=$&t_slave_1_ckpb_fall"
meas tran t_slave_2_ckn_rise when v(xnetwork.slave_2_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_2 pin=ckn edge=rise at=$&t_slave_2_ckn_rise"
meas tran t_slave_2_ckn_fall when v(xnetwork.slave_2_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_2 pin=ckn edge=fall at=$&t_slave_2_ckn_fall"
meas tran t_slave_2_cknb_rise when v(xnetwork.slave_2_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_2 pin=cknb edge=rise at=$&t_slave_2_cknb_rise"
meas tran t_slave_2_cknb_fall when v(xnetwork.slave_2_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_2 pin=cknb edge=fall at=$&t_slave_2_cknb_fall"
meas tran t_slave_2_ckp_rise when v(xnetwork.slave_2_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_2 pin=ckp edge=rise at=$&t_slave_2_ckp_rise"
meas tran t_slave_2_ckp_fall when v(xnetwork.slave_2_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_2 pin=ckp edge=fall at=$&t_slave_2_ckp_fall"
meas tran t_slave_2_ckpb_rise when v(xnetwork.slave_2_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_2 pin=ckpb edge=rise at=$&t_slave_2_ckpb_rise"
meas tran t_slave_2_ckpb_fall when v(xnetwork.slave_2_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_2 pin=ckpb edge=fall at=$&t_slave_2_ckpb_fall"
meas tran t_slave_3_ckn_rise when v(xnetwork.slave_3_ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_3 pin=ckn edge=rise at=$&t_slave_3_ckn_rise"
meas tran t_slave_3_ckn_fall when v(xnetwork.slave_3_ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_3 pin=ckn edge=fall at=$&t_slave_3_ckn_fall"
meas tran t_slave_3_cknb_rise when v(xnetwork.slave_3_cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_3 pin=cknb edge=rise at=$&t_slave_3_cknb_rise"
meas tran t_slave_3_cknb_fall when v(xnetwork.slave_3_cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_3 pin=cknb edge=fall at=$&t_slave_3_cknb_fall"
meas tran t_slave_3_ckp_rise when v(xnetwork.slave_3_ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_3 pin=ckp edge=rise at=$&t_slave_3_ckp_rise"
meas tran t_slave_3_ckp_fall when v(xnetwork.slave_3_ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_3 pin=ckp edge=fall at=$&t_slave_3_ckp_fall"
meas tran t_slave_3_ckpb_rise when v(xnetwork.slave_3_ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=slave_3 pin=ckpb edge=rise at=$&t_slave_3_ckpb_rise"
meas tran t_slave_3_ckpb_fall when v(xnetwork.slave_3_ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=slave_3 pin=ckpb edge=fall at=$&t_slave_3_ckpb_fall"
meas tran t_driver_ckn_rise when v(ckn)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=driver pin=ckn edge=rise at=$&t_driver_ckn_rise"
meas tran t_driver_ckn_fall when v(ckn)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=driver pin=ckn edge=fall at=$&t_driver_ckn_fall"
meas tran t_driver_cknb_rise when v(cknb)=$&nmos_level cross=1 td=69n > /dev/null
echo "crossing tap=driver pin=cknb edge=rise at=$&t_driver_cknb_rise"
meas tran t_driver_cknb_fall when v(cknb)=$&nmos_level cross=1 td=79n > /dev/null
echo "crossing tap=driver pin=cknb edge=fall at=$&t_driver_cknb_fall"
meas tran t_driver_ckp_rise when v(ckp)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=driver pin=ckp edge=rise at=$&t_driver_ckp_rise"
meas tran t_driver_ckp_fall when v(ckp)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=driver pin=ckp edge=fall at=$&t_driver_ckp_fall"
meas tran t_driver_ckpb_rise when v(ckpb)=$&pmos_level cross=1 td=69n > /dev/null
echo "crossing tap=driver pin=ckpb edge=rise at=$&t_driver_ckpb_rise"
meas tran t_driver_ckpb_fall when v(ckpb)=$&pmos_level cross=1 td=79n > /dev/null
echo "crossing tap=driver pin=ckpb edge=fall at=$&t_driver_ckpb_fall"
quit
.endc
.end

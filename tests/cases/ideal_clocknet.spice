* Ideal clock network of hsreg8
* Stands in for the extraction that make block writes: the same two
* subcircuits, each with the same ports in the same order and the same loads,
* but each clock line is one node with 30 fF of wire, and the clock pin reaches
* the driver through 50 ohm.
.subckt hsreg8_clocknet clk ckn cknb ckp ckpb hvdd port_clk vdd vss q data_1 data_2 data_3 restored_0 restored_1 restored_2 restored_3
rclk port_clk clk 50
cckn ckn vss 30f
ccknb cknb vss 30f
cckp ckp vss 30f
cckpb ckpb vss 30f

* Masters are open while CLK = 0, so they take the clock lines crossed
xmaster_0 restored_0 cknb ckn ckpb ckp held_0 vdd vss damask_c2latch_1
xmaster_1 restored_1 cknb ckn ckpb ckp held_1 vdd vss damask_c2latch_1
xmaster_2 restored_2 cknb ckn ckpb ckp held_2 vdd vss damask_c2latch_1
xmaster_3 restored_3 cknb ckn ckpb ckp held_3 vdd vss damask_c2latch_1
xslave_0 held_0 ckn cknb ckp ckpb data_1 vdd vss damask_c2latch_1
xslave_1 held_1 ckn cknb ckp ckpb data_2 vdd vss damask_c2latch_1
xslave_2 held_2 ckn cknb ckp ckpb data_3 vdd vss damask_c2latch_1
xslave_3 held_3 ckn cknb ckp ckpb q vdd vss damask_c2latch_1

xslice_0 hvdd vdd vss damask_hscap_1
xslice_1 hvdd vdd vss damask_hscap_1
xslice_2 hvdd vdd vss damask_hscap_1
xslice_3 hvdd vdd vss damask_hscap_1
.ends hsreg8_clocknet

* The same network with each master and slave pair as one flip-flop, as
* damask.network writes it beside the latches
.subckt hsreg8_clocknet_flipflops clk ckn cknb ckp ckpb hvdd port_clk vdd vss q data_1 data_2 data_3 restored_0 restored_1 restored_2 restored_3
rclk port_clk clk 50
cckn ckn vss 30f
ccknb cknb vss 30f
cckp ckp vss 30f
cckpb ckpb vss 30f

xmaster_0_slave_0 restored_0 ckn cknb ckp ckpb data_1 vdd vss damask_c2dff_1
xmaster_1_slave_1 restored_1 ckn cknb ckp ckpb data_2 vdd vss damask_c2dff_1
xmaster_2_slave_2 restored_2 ckn cknb ckp ckpb data_3 vdd vss damask_c2dff_1
xmaster_3_slave_3 restored_3 ckn cknb ckp ckpb q vdd vss damask_c2dff_1

xslice_0 hvdd vdd vss damask_hscap_1
xslice_1 hvdd vdd vss damask_hscap_1
xslice_2 hvdd vdd vss damask_hscap_1
xslice_3 hvdd vdd vss damask_hscap_1
.ends hsreg8_clocknet_flipflops

* Ideal modelled clock network of kojima16
* Stands in for the network that damask.modelled writes: the same subcircuit
* names and ports, a real first and last stage, a modelled stage between, the
* latch and two slices. Each clock line is one node with 30 fF of wire, the
* model 6 fF on each clock pin, and the clock pin reaches the driver through
* 50 ohm. The full-swing buffer's first inverter is left out, so its output
* clock_n has only a resistor to VSS.
.subckt damask_c2dff_1_clock_load CKN CKNB CKP CKPB VDD VSS
cckn ckn vss 6f
ccknb cknb vss 6f
cckp ckp vss 6f
cckpb ckpb vss 6f
.ends damask_c2dff_1_clock_load

.subckt kojima16_clocknet_modelled clk ckn cknb ckp ckpb hvdd port_clk vdd vss qh clock_n half_0 half_15
rclk port_clk clk 50
cckn ckn vss 30f
ccknb cknb vss 30f
cckp ckp vss 30f
cckpb ckpb vss 30f
rclock_n clock_n vss 1meg

xhalf_flop_0 half_0 ckn cknb ckp ckpb half_1 vdd vss damask_c2dff_1
xhalf_flop_1 ckn cknb ckp ckpb vdd vss damask_c2dff_1_clock_load
xhalf_flop_15 half_15 ckn cknb ckp ckpb half_16 vdd vss damask_c2dff_1
xlatch half_16 ckn cknb ckp ckpb qh vdd vss damask_c2latch_1

xslice_0 hvdd vdd vss damask_hscap_1
xslice_1 hvdd vdd vss damask_hscap_1
.ends kojima16_clocknet_modelled

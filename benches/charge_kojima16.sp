* Switched charge of each clock line on kojima16's routed network, HVDD held
* The network is OpenRCX's extraction of the half-swing clock nets of the
* routed kojima16, with their coupling, and the latch, slices and 16
* flip-flops at their pin positions, which make block writes. As in
* blockrail_kojima16, the register's first and last stages are real
* flip-flops and the 14 between are modelled by their clocked devices. The
* clock enters at the block's CLK pin and the data at both real stages.
.include ../build/block/kojima16/kojima16_modelled.sp
xdriver driver_clk driver_ckn driver_cknb driver_ckp driver_ckpb hvdd vdd vss damask_hsdrv_1
xnetwork driver_clk ckn cknb ckp ckpb hvdd clk vdd vss qh clock_n d d kojima16_clocknet_modelled
.include charge.inc
.end

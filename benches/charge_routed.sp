* Switched charge of each clock line on hsreg8's routed network, HVDD held
* The network is OpenRCX's extraction of the routed block's clock nets, with
* their coupling and the block's latches and slices at their pin positions.
* make block writes it. The clock enters at the block's CLK pin, and every
* master takes D.
.include ../build/block/hsreg8/hsreg8_clocknet.sp
xdriver driver_clk driver_ckn driver_cknb driver_ckp driver_ckpb hvdd vdd vss damask_hsdrv_1
xnetwork driver_clk ckn cknb ckp ckpb hvdd clk vdd vss q data_1 data_2 data_3 d d d d hsreg8_clocknet
.include charge.inc
.end

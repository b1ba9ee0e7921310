* Ideal cells and networks for the clockpower bench

* Line and slice capacitance, which the tests set
.param ckn_load=120f cknb_load=80f ckp_load=80f ckpb_load=120f
.param ck_line=240f ckb_line=160f slice_capacitance=50f

* Each switch closes above 60% of its control's swing, so that a line lets go
* of one rail before it takes the other, and no supply gives more than C V on
* each line's charging edge
.subckt damask_hsdrv_1 CLK CKN CKNB CKP CKPB HVDD VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
sp1 ckp vdd clk 0 closed
sp2 ckp hvdd clkb 0 closed
spb1 ckpb vdd clkb 0 closed
spb2 ckpb hvdd clk 0 closed
sn1 ckn hvdd clk 0 closed
sn2 ckn vss clkb 0 closed
snb1 cknb hvdd clkb 0 closed
snb2 cknb vss clk 0 closed
.model closed sw vt=2.0 vh=0 ron=100 roff=1e12

* Keeper of 2 nS about VDD/2
rk1 vdd hvdd 1g
rk2 hvdd vss 1g
.ends

.subckt damask_hscap_1 HVDD VDD VSS
ca hvdd vdd {slice_capacitance}
cb hvdd vss {slice_capacitance}
.ends

* The half-swing network: each line one node, 18 slices on HVDD, and a load of
* 1 Mohm on each net that would leave the flip-flops
.subckt kojima16_clocknet clk ckn cknb ckp ckpb hvdd port_clk vdd vss qh clock_n half_0
rclk port_clk clk 50
cckn ckn vss {ckn_load}
ccknb cknb vss {cknb_load}
cckp ckp vss {ckp_load}
cckpb ckpb vss {ckpb_load}
rqh qh vss 1meg
rclock_n clock_n vss 1meg
rhalf_0 half_0 vss 1meg
xslice_0 hvdd vdd vss damask_hscap_1
xslice_1 hvdd vdd vss damask_hscap_1
xslice_2 hvdd vdd vss damask_hscap_1
xslice_3 hvdd vdd vss damask_hscap_1
xslice_4 hvdd vdd vss damask_hscap_1
xslice_5 hvdd vdd vss damask_hscap_1
xslice_6 hvdd vdd vss damask_hscap_1
xslice_7 hvdd vdd vss damask_hscap_1
xslice_8 hvdd vdd vss damask_hscap_1
xslice_9 hvdd vdd vss damask_hscap_1
xslice_10 hvdd vdd vss damask_hscap_1
xslice_11 hvdd vdd vss damask_hscap_1
xslice_12 hvdd vdd vss damask_hscap_1
xslice_13 hvdd vdd vss damask_hscap_1
xslice_14 hvdd vdd vss damask_hscap_1
xslice_15 hvdd vdd vss damask_hscap_1
xslice_16 hvdd vdd vss damask_hscap_1
xslice_17 hvdd vdd vss damask_hscap_1
.ends kojima16_clocknet

* The full-swing network: ck follows CLK and ckb its complement, each behind
* its zero-volt source as damask.network writes them
.subckt kojima16_clocknet_fullswing clk vdd_buffer vdd vss qf full_0
bclkb clkb 0 v = v(vdd) - v(clk)
strue1 clock_true_y vdd_buffer clk 0 closed
strue2 clock_true_y vss clkb 0 closed
sfalse1 clock_false_y vdd_buffer clkb 0 closed
sfalse2 clock_false_y vss clk 0 closed
.model closed sw vt=2.0 vh=0 ron=100 roff=1e12
vck clock_true_y ck 0
vckb clock_false_y ckb 0
cck ck vss {ck_line}
cckb ckb vss {ckb_line}
rqf qf vss 1meg
rfull_0 full_0 vss 1meg
.ends kojima16_clocknet_fullswing

* The kit buffer, non-inverting, on its own supply
.subckt sg13g2_buf_4 X A VDD VSS
bab ab 0 v = v(vdd) - v(a)
sup x vdd a 0 kit_closed
sdown x vss ab 0 kit_closed
.model kit_closed sw vt=0.72 vh=0 ron=100 roff=1e12
.ends

* Switched charge of each clock line at the rated load, HVDD held
* 16 flip-flops and 100 fF of wire on every clock line, as in midrail
.param flops=16 wire=100f
xdriver clk driver_ckn driver_cknb driver_ckp driver_ckpb hvdd vdd vss damask_hsdrv_1
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}

* One flip-flop instance standing for the whole load
xff d ckn cknb ckp ckpb q vdd vss damask_c2dff_1 m={flops}
.include charge.inc
.end

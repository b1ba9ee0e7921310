* Ideal load of the charge bench
* One capacitor a line, so that each can differ. The PMOS lines' capacitors go
* to VDD and the NMOS lines' to VSS, as in the ratio bench. The deck sets the
* parameters ckpb_load, ckn_load, ckp_load and cknb_load. The held rail also
* feeds a 1 Mohm leak, 16.5 fC in each 10 ns window, which the bench must take
* out as quiet current.
xdriver clk driver_ckn driver_cknb driver_ckp driver_ckpb hvdd vdd vss damask_hsdrv_1
cckpb ckpb vdd {ckpb_load}
cckn ckn vss {ckn_load}
cckp ckp vdd {ckp_load}
ccknb cknb vss {cknb_load}
rleak hvdd vss 1meg

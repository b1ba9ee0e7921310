* Ideal half-swing driver
* Switches stand in for the four inverters, two resistors for the keeper and
* ideal capacitors for the driver's own lines and mid rail, so that the ratio
* bench's measurements can be checked against known values. Each switch closes
* above 2.0 V of its 3.3 V control, so a line lets go of one rail before it
* takes the other.
.subckt damask_hsdrv_1 CLK CKN CKNB CKP CKPB HVDD VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)

* CKP and CKN follow CLK, CKPB and CKNB its complement
sp1 ckp vdd clk 0 closed
sp2 ckp hvdd clkb 0 closed
spb1 ckpb vdd clkb 0 closed
spb2 ckpb hvdd clk 0 closed
sn1 ckn hvdd clk 0 closed
sn2 ckn vss clkb 0 closed
snb1 cknb hvdd clkb 0 closed
snb2 cknb vss clk 0 closed
.model closed sw vt=2.0 vh=0 ron=100 roff=1e12

* Own capacitance of each line and of the mid rail, all different
cckp ckp vss 8f
cckpb ckpb vss 10f
cckn ckn vss 6f
ccknb cknb vss 4f
chvdd hvdd vss 50f

* Keeper of 2 uS about VDD/2
rk1 vdd hvdd 1meg
rk2 hvdd vss 1meg
.ends

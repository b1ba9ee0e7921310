* Mid rail of an ideal half-swing driver
* Switches take the NMOS line CN between VSS and HVDD and the PMOS line CP
* between VDD and HVDD, in opposite phases, so that each edge passes charge
* from one line to the other through HVDD
.param vdd=3.3 cp=CP_FF cn=CN_FF ca=1p cb=1p period=20n
vvdd vdd 0 {vdd}
vphase phase 0 pulse(0 1 {period/2} 0.1n 0.1n {period/2 - 0.1n} {period})
* phase high: CN to HVDD and CP to VDD; phase low: CN to VSS and CP to HVDD
s1 ckn hvdd phase 0 on
s2 ckn 0 phase 0 off
s3 ckp vdd phase 0 on
s4 ckp hvdd phase 0 off
.model on sw vt=0.5 vh=0 ron=10 roff=1e12
.model off sw vt=0.5 vh=0 ron=1e12 roff=10
cckn ckn 0 {cn}
cckp ckp 0 {cp}
cca hvdd vdd {ca}
ccb hvdd 0 {cb}
.ic v(hvdd)={vdd*ca/(ca+cb)} v(ckn)=0 v(ckp)={vdd}
.tran 10p 2u uic
.meas tran settled avg v(hvdd) from=1.9u to=2u
.end

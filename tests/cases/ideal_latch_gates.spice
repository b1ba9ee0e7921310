* Ideal latch gates
* Each clock pin is a capacitor of its own value, to VDD on the PMOS pins and
* to VSS on the NMOS pins as the gates go, so that the ratio bench's real-load
* case can be checked against a made-up Liberty of the same values. The latch
* does no more than load its clock pins.
.subckt damask_c2latch_1 D CKN CKNB CKP CKPB Q VDD VSS
cckn ckn vss 4f
ccknb cknb vss 3.5f
cckp ckp vdd 3f
cckpb ckpb vdd 2.5f
.ends

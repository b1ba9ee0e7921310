* Half-swing clock driver, drive 1
.subckt damask_hsdrv_1 CLK CKN CKNB CKP CKPB HVDD VDD VSS
* complement of CLK
XMN0 CLKB CLK VSS VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMP0 CLKB CLK VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
* upper pair, VDD to HVDD, drives the PMOS lines
XMN1 CKP CLKB HVDD VSS sg13_hv_nmos w=6.60u l=0.45u ng=4 m=1
XMP1 CKP CLKB VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
XMN2 CKPB CLK HVDD VSS sg13_hv_nmos w=6.60u l=0.45u ng=4 m=1
XMP2 CKPB CLK VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
* lower pair, HVDD to VSS, drives the NMOS lines; its PMOS sit in the HVDD island
XMN3 CKN CLKB VSS VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMP3 CKN CLKB HVDD HVDD sg13_hv_pmos w=6.40u l=0.40u ng=4 m=1
XMN4 CKNB CLK VSS VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMP4 CKNB CLK HVDD HVDD sg13_hv_pmos w=6.40u l=0.40u ng=4 m=1
* padding of the PMOS lines, gate capacitors to VDD
XMC1 VDD CKP VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
XMC2 VDD CKPB VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
* keeper, two equal diode-connected long-channel PMOS
XMK1 HVDD HVDD VDD VDD sg13_hv_pmos w=0.30u l=7.00u ng=1 m=1
XMK2 VSS VSS HVDD HVDD sg13_hv_pmos w=0.30u l=7.00u ng=1 m=1
.ends

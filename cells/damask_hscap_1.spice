* Mid-rail capacitor slice
.subckt damask_hscap_1 HVDD VDD VSS
* CA from HVDD to VDD and CB from HVDD to VSS, of equal drawn gate area
XMCA VDD HVDD VDD VDD sg13_hv_pmos w=1.30u l=14.50u ng=1 m=1
XMCB VSS HVDD VSS VSS sg13_hv_nmos w=1.30u l=14.50u ng=1 m=1
.ends

* Tie-low
.subckt damask_tielo LO VDD VSS
XMN LO HIGH VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
* diode-connected PMOS holds the gate net high
XMP HIGH HIGH VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends

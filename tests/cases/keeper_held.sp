* Keeper against leakage with HVDD held, ff at 150 C, set by hand
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 150
.include NETLIST
vvdd vdd 0 3.3
vvss vss 0 0

* The driver with its clock stopped low and the rated 23 slices. The clock-stop
* bench's latches and wire add only gates and capacitors to the lines, which
* draw no current at DC.
vclk clk 0 0
xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xslices hvdd vdd vss damask_hscap_1 m=23
vhold hvdd 0 1.65

* The current that the held source sinks at VDD/2 is the net leakage into
* HVDD, and its change over 10 mV the keeper's conductance
.control
op
let inflow = vhold#branch
echo "inflow_at_half = $&inflow"
alter vhold dc = 1.66
op
let inflow = vhold#branch
echo "inflow_at_step = $&inflow"
quit
.endc
.end

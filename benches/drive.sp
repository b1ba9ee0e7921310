* Drive of the half-swing clock driver at the band edges
.param rated_load=200f

vvdd vdd 0 {vdd}
vvss vss 0 0

* Drives at the start of each edge, CLK high, lines held where their edges begin
vclk_dc clk_dc 0 {vdd}
xlow clk_dc ckn_l cknb_l ckp_l ckpb_l hvdd_l vdd vss damask_hsdrv_1
vhvdd_l hvdd_l 0 {0.40*vdd}
vckn_l ckn_l 0 0
vcknb_l cknb_l 0 {0.40*vdd}
vckp_l ckp_l 0 {0.40*vdd}
vckpb_l ckpb_l 0 {vdd}
xhigh clk_dc ckn_h cknb_h ckp_h ckpb_h hvdd_h vdd vss damask_hsdrv_1
vhvdd_h hvdd_h 0 {0.60*vdd}
vckn_h ckn_h 0 0
vcknb_h cknb_h 0 {0.60*vdd}
vckp_h ckp_h 0 {0.60*vdd}
vckpb_h ckpb_h 0 {vdd}

* Edges into the rated load on every line at 50 MHz
vclk clk 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)
xedge_l clk en_l enb_l ep_l epb_l hvdd_l vdd vss damask_hsdrv_1
xedge_h clk en_h enb_h ep_h epb_h hvdd_h vdd vss damask_hsdrv_1
cen_l en_l 0 {rated_load}
cenb_l enb_l 0 {rated_load}
cep_l ep_l 0 {rated_load}
cepb_l epb_l 0 {rated_load}
cen_h en_h 0 {rated_load}
cenb_h enb_h 0 {rated_load}
cep_h ep_h 0 {rated_load}
cepb_h epb_h 0 {rated_load}


* From CLK at half swing to each line at 80% of its own swing, on the second cycle
.meas tran t_en_l trig v(clk) val={vdd/2} rise=2 targ v(en_l) val={0.8*0.40*vdd} rise=2
.meas tran t_enb_l trig v(clk) val={vdd/2} rise=2 targ v(enb_l) val={0.2*0.40*vdd} fall=2
.meas tran t_ep_l trig v(clk) val={vdd/2} rise=2 targ v(ep_l) val={0.40*vdd + 0.8*0.60*vdd} rise=2
.meas tran t_epb_l trig v(clk) val={vdd/2} rise=2 targ v(epb_l) val={0.40*vdd + 0.2*0.60*vdd} fall=2
.meas tran t_en_h trig v(clk) val={vdd/2} rise=2 targ v(en_h) val={0.8*0.60*vdd} rise=2
.meas tran t_enb_h trig v(clk) val={vdd/2} rise=2 targ v(enb_h) val={0.2*0.60*vdd} fall=2
.meas tran t_ep_h trig v(clk) val={vdd/2} rise=2 targ v(ep_h) val={0.60*vdd + 0.8*0.40*vdd} rise=2
.meas tran t_epb_h trig v(clk) val={vdd/2} rise=2 targ v(epb_h) val={0.60*vdd + 0.2*0.40*vdd} fall=2
.meas tran slowest_edge_ns param='max(max(max(t_en_l, t_enb_l), max(t_ep_l, t_epb_l)), max(max(t_en_h, t_enb_h), max(t_ep_h, t_epb_h))) * 1e9'

.control
op
* A source takes current into its positive node, so a pull-up into a held line reads positive.
* Each current is divided by the width in um of its device in cells/damask_hsdrv_1.spice.
* XMP3
let lower_pmos_040 = i(vckn_l) * 1e6 / 6.4
* XMN4
let lower_nmos_040 = -i(vcknb_l) * 1e6 / 1.3
* XMP1
let upper_pmos_040 = i(vckp_l) * 1e6 / 1.7
* XMN2
let upper_nmos_040 = -i(vckpb_l) * 1e6 / 6.6
* XMP3
let lower_pmos_060 = i(vckn_h) * 1e6 / 6.4
* XMN4
let lower_nmos_060 = -i(vcknb_h) * 1e6 / 1.3
* XMP1
let upper_pmos_060 = i(vckp_h) * 1e6 / 1.7
* XMN2
let upper_nmos_060 = -i(vckpb_h) * 1e6 / 6.6
echo "lower_pmos_040_ua_per_um = $&lower_pmos_040"
echo "lower_nmos_040_ua_per_um = $&lower_nmos_040"
echo "upper_pmos_040_ua_per_um = $&upper_pmos_040"
echo "upper_nmos_040_ua_per_um = $&upper_nmos_040"
echo "lower_pmos_060_ua_per_um = $&lower_pmos_060"
echo "lower_nmos_060_ua_per_um = $&lower_nmos_060"
echo "upper_pmos_060_ua_per_um = $&upper_pmos_060"
echo "upper_nmos_060_ua_per_um = $&upper_nmos_060"
* Steps of up to 50 ps: without a limit ngspice holds every step to the 5 ps
* print step, finer than its own control needs for the edges timed here
tran 5p 41n 0 50p
quit
.endc
.end

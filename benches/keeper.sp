* Keeper of the half-swing clock driver
.param hold=4n rated_load=200f step=0.2

* Mid rail left free with the clock stopped low or high, and 4 nA drawn out of or pushed into it
vvdd vdd 0 {vdd}
vvss vss 0 0
vlow low 0 0
vhigh high 0 {vdd}
xout_l low n1 n2 n3 n4 hv_out_l vdd vss damask_hsdrv_1
iout_l hv_out_l 0 {hold}
xin_l low n5 n6 n7 n8 hv_in_l vdd vss damask_hsdrv_1
iin_l 0 hv_in_l {hold}
xout_h high n9 n10 n11 n12 hv_out_h vdd vss damask_hsdrv_1
iout_h hv_out_h 0 {hold}
xin_h high n13 n14 n15 n16 hv_in_h vdd vss damask_hsdrv_1
iin_h 0 hv_in_h {hold}

* Keeper current with the mid rail forced to VDD/2, and 0.2 V lower
vvdd_k1 vdd_k1 0 {vdd}
xk1 low n17 n18 n19 n20 hv_k1 vdd_k1 vss damask_hsdrv_1
vhv_k1 hv_k1 0 {vdd/2}
vvdd_k2 vdd_k2 0 {vdd}
xk2 low n21 n22 n23 n24 hv_k2 vdd_k2 vss damask_hsdrv_1
vhv_k2 hv_k2 0 {vdd/2 - step}

* Driver supply current into the rated load at 50 MHz, mid rail held at VDD/2
vvdd_d vdd_d 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)
xdrive clk dn dnb dp dpb hv_d vdd_d vss damask_hsdrv_1
vhv_d hv_d 0 {vdd/2}
cdn dn 0 {rated_load}
cdnb dnb 0 {rated_load}
cdp dp 0 {rated_load}
cdpb dpb 0 {rated_load}

.meas tran driver_ua avg par('-i(vvdd_d) * 1e6') from=21n to=41n
.meas tran keeper_static_ua avg par('-i(vvdd_k1) * 1e6') from=21n to=41n
.meas tran keeper_share param='keeper_static_ua / driver_ua'

.control
op
let ratios = vector(4)
let ratios[0] = v(hv_out_l) / v(vdd)
let ratios[1] = v(hv_in_l) / v(vdd)
let ratios[2] = v(hv_out_h) / v(vdd)
let ratios[3] = v(hv_in_h) / v(vdd)
let hold_min = minimum(ratios)
let hold_max = maximum(ratios)
let conductance = 2 * 4e-9 / ((v(hv_in_l) - v(hv_out_l))) * 1e6
let keeper_ua = -i(vvdd_k1) * 1e6
let keeper_step_ua = -i(vvdd_k2) * 1e6
echo "hold_min_ratio = $&hold_min"
echo "hold_max_ratio = $&hold_max"
echo "hold_conductance_us = $&conductance"
echo "keeper_ua = $&keeper_ua"
echo "keeper_step_ua = $&keeper_step_ua"
* Steps of up to 50 ps: without a limit ngspice holds every step to the 5 ps
* print step, finer than its own control needs for the supply currents averaged here
tran 5p 41n 0 50p
quit
.endc
.end

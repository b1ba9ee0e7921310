* Mid rail of the half-swing clock driver from power-up
.param period=20n ramp=20n
.param nmos_w=1.4u pmos_w=1.6u
.param flops=16 slices=23 wire=100f data=0

* A clocked inverter as the C2MOS latch plans it, clocked devices next to the
* rails, as wide as n of them side by side
.subckt clocked_inverter nclock pclock in out vdd vss n=1
xnc a nclock vss vss sg13_hv_nmos w={nmos_w * n} l=0.45u
xnd out in a vss sg13_hv_nmos w={nmos_w * n} l=0.45u
xpc b pclock vdd vdd sg13_hv_pmos w={pmos_w * n} l=0.40u
xpd out in b vdd sg13_hv_pmos w={pmos_w * n} l=0.40u
.ends

* The clocked devices of n flip-flops: master in and hold, slave in and hold
.subckt flop_load ckn cknb ckp ckpb d m nm s ns vdd vss n=1
xmaster_in cknb ckp d m vdd vss clocked_inverter n={n}
xmaster_hold ckn ckpb nm m vdd vss clocked_inverter n={n}
xslave_in ckn ckpb m s vdd vss clocked_inverter n={n}
xslave_hold cknb ckp ns s vdd vss clocked_inverter n={n}
.ends

* Supply ramp, with the clock on from the start
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vunit unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
bclk clk 0 v = v(vdd) * v(unit)

* The driver, its slices, the loads and the wire of every line
xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xslices hvdd vdd vss damask_hscap_1 m={slices}
xloads ckn cknb ckp ckpb d m nm s ns vdd vss flop_load n={flops}
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}

* Data held at 0 (data = 0), at 1 (1), or new every cycle (2) with the
* flip-flop's nodes following it; data moves on the clock's falling edge
vnew new 0 pulse(0 1 {period} 0.2n 0.2n {period - 0.2n} {2 * period})
bd d 0 v = v(vdd) * (data == 2 ? v(new) : data)
bm m 0 v = v(d)
bnm nm 0 v = v(vdd) - v(d)
bs s 0 v = v(vdd) * (data == 2 ? 1 - v(new) : data)
bns ns 0 v = v(vdd) - v(s)

.control
* The rated load is 16 flip-flops and 100 fF of wire a line with 23 slices from
* rule 2, the least load one flip-flop with 2 slices
* Cases 0 to 2 take the rated load, 3 to 5 the least; each holds data 0, 1 and 2
foreach case 0 1 2 3 4 5
  if $case < 3
    alterparam flops=16
    alterparam slices=23
    alterparam wire=100f
  else
    alterparam flops=1
    alterparam slices=2
    alterparam wire=1f
  end
  let held = $case - 3 * floor($case / 3)
  alterparam data=$&held
  reset
  tran 1n 2.62u
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  let ratio = v(hvdd) / vdd_end
  * From power-up, then over the last 100 cycles
  meas tran low min ratio from=20n to=2.62u
  meas tran high max ratio from=20n to=2.62u
  meas tran settled_low min ratio from=0.62u to=2.62u
  meas tran settled_high max ratio from=0.62u to=2.62u
  echo "vh_min_ratio = $&low"
  echo "vh_max_ratio = $&high"
  echo "vh_settled_min_ratio = $&settled_low"
  echo "vh_settled_max_ratio = $&settled_high"
  meas tran top max v(ckn) from=0.62u to=2.62u
  meas tran bottom min v(ckn) from=0.62u to=2.62u
  let swing = (top - bottom) / vdd_end
  echo "ckn_swing_ratio = $&swing"
  meas tran top max v(cknb) from=0.62u to=2.62u
  meas tran bottom min v(cknb) from=0.62u to=2.62u
  let swing = (top - bottom) / vdd_end
  echo "cknb_swing_ratio = $&swing"
  meas tran top max v(ckp) from=0.62u to=2.62u
  meas tran bottom min v(ckp) from=0.62u to=2.62u
  let swing = (top - bottom) / vdd_end
  echo "ckp_swing_ratio = $&swing"
  meas tran top max v(ckpb) from=0.62u to=2.62u
  meas tran bottom min v(ckpb) from=0.62u to=2.62u
  let swing = (top - bottom) / vdd_end
  echo "ckpb_swing_ratio = $&swing"
  destroy all
end
quit
.endc
.end

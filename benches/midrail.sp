* Mid rail of the half-swing clock driver from power-up
.param period=20n ramp=20n
.param flops=16 slices=23 wire=100f data=0

* Supply ramp, with the clock on from the start; CLK first rises at 10 ns
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vunit unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
bclk clk 0 v = v(vdd) * v(unit)

* The driver, its slices and the wire of every line
xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xslices hvdd vdd vss damask_hscap_1 m={slices}
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}

* The load: flip-flops of two C2MOS latches, each latch instance standing for
* as many latches as there are flip-flops. The master is open while CLK = 0 and
* so takes the clock lines crossed; the slave is open while CLK = 1.
xmaster d cknb ckn ckpb ckp m vdd vss damask_c2latch_1 m={flops}
xslave m ckn cknb ckp ckpb q vdd vss damask_c2latch_1 m={flops}

* Data held at 0 (data = 0), at 1 (1), or new every cycle (2); new data comes
* on the falling edge, when the master opens
vnew new 0 pulse(0 1 {period} 0.2n 0.2n {period - 0.2n} {2 * period})
bd d 0 v = v(vdd) * (data == 2 ? v(new) : data)

.control
* Keep only the nets that the figures read
save vdd hvdd ckn cknb ckp ckpb q d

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

  * Over the last 100 cycles, Q 5 ns after each rising edge must hold the data
  * of 5 ns before it; the linearised vectors hold one point a nanosecond
  let half_level = vdd_end / 2
  set half = $&half_level
  linearize v(q) v(d)
  let errors = 0
  let k = 31
  while k < 131
    let edge = 10 + 20 * k
    let taken = v(d)[edge - 5] gt $half
    let shown = v(q)[edge + 5] gt $half
    let errors = errors + (taken ne shown)
    let k = k + 1
  end
  echo "capture_errors = $&errors"
  destroy all
end
quit
.endc
.end

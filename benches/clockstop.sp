* Mid rail and stored states of the half-swing clock driver through a clock stop
.param period=20n ramp=20n run=0.4u
.param flops=16 slices=23 wire=100f level=0

* Supply ramp, the clock on from the start for 20 cycles, then stopped at the given level.
* The pulse source stops low after its 20 pulses, since breakpoints all through the 10 ms
* stop would hold the time step at nanoseconds; to stop high, the clock rises once more at
* the next edge and stays there. Every clock edge takes 0.2 ns: a step in zero time where
* the clock stopped let a closed master glitch into its open slave.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vunit unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period} 20)
vstay stay 0 pwl(0 0 {run + period/2} 0 {run + period/2 + 0.2e-9} 1)
bclk clk 0 v = v(vdd) * (v(unit) + level * v(stay))

xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xslices hvdd vdd vss damask_hscap_1 m={slices}
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}

* Two groups of flip-flops, half holding 0 and half holding 1, each flip-flop
* instance standing for its whole group. Each group's data turns over 1 us into
* the stop, so that a latch of the flip-flop that is closed through the stop
* sees the other value on its input while it holds its own. The data edges take
* 0.2 ns, so that the simulator takes fine steps where the masters switch.
xff_0 d0 ckn cknb ckp ckpb q0 vdd vss damask_c2dff_1 m={flops / 2}
xff_1 d1 ckn cknb ckp ckpb q1 vdd vss damask_c2dff_1 m={flops / 2}
vd0 d0 0 pwl(0 0 {run + 1e-6} 0 {run + 1.0002e-6} {vdd})
vd1 d1 0 pwl(0 0 {ramp} {vdd} {run + 1e-6} {vdd} {run + 1.0002e-6} 0)

* Integrate by Gear's method and tie every node to ground through 1 Tohm: the
* supply ramp otherwise stopped with "timestep too small" at node CKPB at -40
* and 27 C. The shunt draws 3 pA at VDD against the keeper's 0.4 to 0.7 uA.
.option method=gear rshunt=1e12

.control
* Keep only the nets that the figures read. MF holds the master's bit.
save vdd hvdd q0 q1 xff_0.mf xff_1.mf

* The rated load stopped low and high, then the least load of one flip-flop in
* each group and 2 slices
foreach case 0 1 2 3
  if $case < 2
    alterparam flops=16
    alterparam slices=23
    alterparam wire=100f
  else
    alterparam flops=2
    alterparam slices=2
    alterparam wire=1f
  end
  let held = $case - 2 * floor($case / 2)
  alterparam level=$&held
  reset
  * Steps of up to 50 us through the stop, where the mid rail drifts over
  * milliseconds; 1 us took 10,000 time points a case and left every figure
  * within 0.0002 VDD of this
  tran 10n 10.4m 0 50u
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  let ratio = v(hvdd) / vdd_end
  * Through the 10 ms stop, and at its end
  meas tran stop_low min ratio from=0.4u to=10.4m
  meas tran stop_high max ratio from=0.4u to=10.4m
  meas tran stop_end find ratio at=10.4m
  echo "vh_stop_min_ratio = $&stop_low"
  echo "vh_stop_max_ratio = $&stop_high"
  echo "vh_stop_end_ratio = $&stop_end"

  * The latches closed through the stop must end it holding the group's bit:
  * the slaves when the clock stopped low, the masters when it stopped high
  let last = length(v(vdd)) - 1
  if held eq 0
    let zero = v(q0)[last]
    let one = v(q1)[last]
  else
    let zero = v(xff_0.mf)[last]
    let one = v(xff_1.mf)[last]
  end
  let errors = (zero gt vdd_end / 2) + (one lt vdd_end / 2)
  echo "held_errors = $&errors"
  destroy all
end
quit
.endc
.end

* Mid rail of kojima16's routed half-swing network from power-up
* The driver and the block's 18 slices sit on OpenRCX's extraction of the
* routed half-swing clock nets, which make block writes, with the latch and
* the 16 flip-flops of the half-swing register at their pin positions. The
* first and the last stage are real flip-flops and take the bench's data on
* D. The 14 stages between are damask_c2dff_1_clock_load, the flip-flop's
* clocked devices alone with the capacitance on its clock pins, which
* damask.modelled writes from the extracted cell.
.include ../build/block/kojima16/kojima16_modelled.sp
.param period=20n ramp=20n

* Supply ramp, with the clock on from the start; CLK first rises at 10 ns
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vunit unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
bclk clk 0 v = v(vdd) * v(unit)

* Fixed data pattern: the exclusive or of two pulse trains of 3 and 5 cycles,
* which repeats every 15 cycles and changes on falling edges
vfirst first 0 pulse(0 1 {period} 0.2n 0.2n {period - 0.2n} {3 * period})
vsecond second 0 pulse(0 1 {period} 0.2n 0.2n {2 * period - 0.2n} {5 * period})
bd d 0 v = v(vdd) * abs(v(first) - v(second))

* A 1 Tohm shunt on every node, as in blockrail. The run integrates by Gear's
* method with the truncation error limit trtol at 1, not ngspice's 7. With 7
* it stopped with "timestep too small" at node ckpb at -40 C by either
* method, and with 1 by the trapezoidal rule at ss and -40 C.
.option rshunt=1e12 method=gear trtol=1

xdriver driver_clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xnetwork driver_clk ckn cknb ckp ckpb hvdd clk vdd vss qh clock_n d d kojima16_clocknet_modelled

.control
* Keep only the nets that the figures read
save vdd hvdd d xnetwork.half_1 xnetwork.half_16 qh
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

* Over the last 100 cycles, each real stage must show 5 ns after a rising
* edge what D held 5 ns before it, and 5 ns before the edge what D held a
* cycle earlier. The latch is open while CLK = 1, so 5 ns after an edge it
* shows the last stage's new bit. The linearised vectors hold one point a
* nanosecond.
let half_level = vdd_end / 2
set half = $&half_level
linearize v(d) v(xnetwork.half_1) v(xnetwork.half_16) v(qh)
let errors = 0
let k = 31
while k < 131
  let edge = 10 + 20 * k
  let errors = errors + ((v(d)[edge - 5] gt $half) ne (v(xnetwork.half_1)[edge + 5] gt $half))
  let errors = errors + ((v(d)[edge - 25] gt $half) ne (v(xnetwork.half_1)[edge - 5] gt $half))
  let errors = errors + ((v(d)[edge - 5] gt $half) ne (v(xnetwork.half_16)[edge + 5] gt $half))
  let errors = errors + ((v(d)[edge - 25] gt $half) ne (v(xnetwork.half_16)[edge - 5] gt $half))
  let errors = errors + ((v(d)[edge - 5] gt $half) ne (v(qh)[edge + 5] gt $half))
  let k = k + 1
end
echo "wrong_bits = $&errors"
quit
.endc
.end

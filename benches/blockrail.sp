* Mid rail of hsreg8's routed clock network from power-up
* The driver and the block's four slices sit on OpenRCX's extraction of the
* routed clock nets, which make block writes. hsreg8 stores each bit in a
* master and a slave latch. In this network each such pair stands as one
* damask_c2dff_1 on the slave's four clock pins, and the master's pins keep
* their wire without a load. The four flip-flops form the 4-bit shift register,
* each taking the bit before it directly, without the block's NAND2 and
* inverter between bits.
.include ../build/block/hsreg8/hsreg8_clocknet.sp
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

* A 1 Tohm shunt on every node keeps the matrix factoring at -40 C as fast as
* at 27 C; without it a point at -40 C took half as long again
.option rshunt=1e12

xdriver driver_clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xnetwork driver_clk ckn cknb ckp ckpb hvdd clk vdd vss q bit1 bit2 bit3 d bit1 bit2 bit3 hsreg8_clocknet_flipflops

.control
* Keep only the nets that the figures read
save vdd hvdd d bit1 bit2 bit3 q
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

* Over the last 100 cycles, the first bit 5 ns after a rising edge must show
* what D held 5 ns before it, and each later bit what D held one cycle
* earlier than its neighbour. Each bit is read again 5 ns before the edge,
* after the falling edge, where it must still show the bit of the edge
* before. The linearised vectors hold one point a nanosecond.
let half_level = vdd_end / 2
set half = $&half_level
linearize v(d) v(bit1) v(bit2) v(bit3) v(q)
let errors = 0
let k = 31
while k < 131
  let edge = 10 + 20 * k
  let errors = errors + ((v(d)[edge - 5] gt $half) ne (v(bit1)[edge + 5] gt $half))
  let errors = errors + ((v(d)[edge - 25] gt $half) ne (v(bit2)[edge + 5] gt $half))
  let errors = errors + ((v(d)[edge - 45] gt $half) ne (v(bit3)[edge + 5] gt $half))
  let errors = errors + ((v(d)[edge - 65] gt $half) ne (v(q)[edge + 5] gt $half))
  let errors = errors + ((v(d)[edge - 25] gt $half) ne (v(bit1)[edge - 5] gt $half))
  let errors = errors + ((v(d)[edge - 45] gt $half) ne (v(bit2)[edge - 5] gt $half))
  let errors = errors + ((v(d)[edge - 65] gt $half) ne (v(bit3)[edge - 5] gt $half))
  let errors = errors + ((v(d)[edge - 85] gt $half) ne (v(q)[edge - 5] gt $half))
  let k = k + 1
end
echo "wrong_bits = $&errors"
quit
.endc
.end

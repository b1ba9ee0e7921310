* Shift register of C2MOS latches with the mid rail at the band edges
.param period=20n level=0.5 wire=100f

* The driver with HVDD held by an ideal source; CLK first rises at 10 ns
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
vhvdd hvdd 0 {level * vdd}

* The rated load: 100 fF of wire a line, and 12 idle flip-flops beside the register
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}
xidle_master vss cknb ckn ckpb ckp idle vdd vss damask_c2latch_1 m=12
xidle_slave idle ckn cknb ckp ckpb idle_q vdd vss damask_c2latch_1 m=12

* Four bits of a master open while CLK = 0 and a slave open while CLK = 1
xmaster_0 d cknb ckn ckpb ckp m0 vdd vss damask_c2latch_1
xslave_0 m0 ckn cknb ckp ckpb s0 vdd vss damask_c2latch_1
xmaster_1 s0 cknb ckn ckpb ckp m1 vdd vss damask_c2latch_1
xslave_1 m1 ckn cknb ckp ckpb s1 vdd vss damask_c2latch_1
xmaster_2 s1 cknb ckn ckpb ckp m2 vdd vss damask_c2latch_1
xslave_2 m2 ckn cknb ckp ckpb s2 vdd vss damask_c2latch_1
xmaster_3 s2 cknb ckn ckpb ckp m3 vdd vss damask_c2latch_1
xslave_3 m3 ckn cknb ckp ckpb q vdd vss damask_c2latch_1

* A fixed pattern of 24 bits, 011010001110010110100110, one a cycle, each coming on a falling edge
vd d 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n 0 140n 0 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n {vdd} 200n {vdd} 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n {vdd} 340n {vdd} 340.1n 0 360n 0 360.1n {vdd} 380n {vdd} 380.1n 0 400n 0 400.1n 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n {vdd} 460n {vdd} 460.1n 0)

.control
* Each band edge, and the middle of the band
foreach held 0.40 0.60 0.50
  alterparam level=$held
  reset
  tran 0.1n 480n
  let half_level = v(vdd)[0] / 2
  set half = $&half_level
  linearize v(d) v(q)
  * Q 9 ns after rising edge k holds the bit that D held 5 ns before edge k - 3
  let errors = 0
  let k = 4
  while k < 24
    let edge = 10 + 20 * k
    let sent = v(d)[(edge - 60 - 5) * 10] gt $half
    let shown = v(q)[(edge + 9) * 10] gt $half
    let errors = errors + (sent ne shown)
    let k = k + 1
  end
  echo "errors = $&errors"
  destroy all
end
quit
.endc
.end

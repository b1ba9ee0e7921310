* Shift registers of flip-flops with the mid rail at the band edges
.param period=20n level=0.5 wire=100f

* The worst skew between an NMOS and a PMOS line at a latch of the routed
* hsreg8. In signoff sim signoff/damask.toml skew --corner slow_3p00V_125C
* --at temp=-40,27,125, CKP crossed the middle of its swing up to 553.8 ps
* after CKNB, and CKPB up to 307.8 ps before CKN, both at 125 C. Both skewed
* registers take the larger. doc/midrail.rst gives the figures at each
* temperature.
.param skew=554p

* The driver with HVDD held by an ideal source; CLK first rises at 10 ns
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
vhvdd hvdd 0 {level * vdd}

* The rated load: 100 fF of wire a line and 16 flip-flops
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}
xload vss ckn cknb ckp ckpb load vdd vss damask_c2dff_1 m=16

* Each register takes copies of the driver's lines from controlled sources, so
* it adds no load. A case ran a quarter faster than with the 4-bit register on
* the driver's own lines. A late copy runs through an ideal delay line whose
* far end is matched, so that no reflection returns.
.subckt late line copy
esent sent 0 line 0 1
tline sent 0 far 0 z0=50 td={skew}
rfar far 0 50
ecopy copy 0 far 0 1
.ends

* Four bits on the lines as the driver makes them
ebit_ckn bit_ckn 0 ckn 0 1
ebit_cknb bit_cknb 0 cknb 0 1
ebit_ckp bit_ckp 0 ckp 0 1
ebit_ckpb bit_ckpb 0 ckpb 0 1
xbit_0 d bit_ckn bit_cknb bit_ckp bit_ckpb bit_0 vdd vss damask_c2dff_1
xbit_1 bit_0 bit_ckn bit_cknb bit_ckp bit_ckpb bit_1 vdd vss damask_c2dff_1
xbit_2 bit_1 bit_ckn bit_cknb bit_ckp bit_ckpb bit_2 vdd vss damask_c2dff_1
xbit_3 bit_2 bit_ckn bit_cknb bit_ckp bit_ckpb q vdd vss damask_c2dff_1

* Two bits whose PMOS lines come late by the skew, and two whose NMOS lines do.
* The first bit of each takes D from the source and the second from a
* flip-flop on the same lines.
epmos_late_ckn pmos_late_ckn 0 ckn 0 1
epmos_late_cknb pmos_late_cknb 0 cknb 0 1
xpmos_late_ckp ckp pmos_late_ckp late
xpmos_late_ckpb ckpb pmos_late_ckpb late
xpmos_late_0 d pmos_late_ckn pmos_late_cknb pmos_late_ckp pmos_late_ckpb pmos_late_0 vdd vss damask_c2dff_1
xpmos_late_1 pmos_late_0 pmos_late_ckn pmos_late_cknb pmos_late_ckp pmos_late_ckpb pmos_late_q vdd vss damask_c2dff_1
xnmos_late_ckn ckn nmos_late_ckn late
xnmos_late_cknb cknb nmos_late_cknb late
enmos_late_ckp nmos_late_ckp 0 ckp 0 1
enmos_late_ckpb nmos_late_ckpb 0 ckpb 0 1
xnmos_late_0 d nmos_late_ckn nmos_late_cknb nmos_late_ckp nmos_late_ckpb nmos_late_0 vdd vss damask_c2dff_1
xnmos_late_1 nmos_late_0 nmos_late_ckn nmos_late_cknb nmos_late_ckp nmos_late_ckpb nmos_late_q vdd vss damask_c2dff_1

* A fixed pattern of 24 bits, 011010001110010110100110, one a cycle, each coming on a falling edge
vd d 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n 0 140n 0 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n {vdd} 200n {vdd} 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n {vdd} 340n {vdd} 340.1n 0 360n 0 360.1n {vdd} 380n {vdd} 380.1n 0 400n 0 400.1n 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n {vdd} 460n {vdd} 460.1n 0)

.control
* Each band edge, and the middle of the band
foreach held 0.40 0.60 0.50
  alterparam level=$held
  reset

  * Steps of up to 0.2 ns. With ngspice's limit of the 0.1 ns print step a
  * case took a third longer, and steps of up to 0.5 ns and 1 ns stopped with
  * "timestep too small".
  tran 0.1n 480n 0 0.2n
  let half_level = v(vdd)[0] / 2
  set half = $&half_level
  linearize v(d) v(q) v(pmos_late_q) v(nmos_late_q)

  * Q of the 4-bit register 9 ns after rising edge k holds the bit that D held
  * 5 ns before edge k - 3, and 5 ns before edge k still the bit of edge k - 4.
  * The 2-bit registers lag D by two edges less. The reading before an edge
  * falls after a falling edge, so it counts a bit that ran through a
  * flip-flop there.
  let errors = 0
  let k = 4
  while k < 24
    let edge = 10 + 20 * k
    let sent = v(d)[(edge - 65) * 10] gt $half
    let earlier = v(d)[(edge - 85) * 10] gt $half
    let shown = v(q)[(edge + 9) * 10] gt $half
    let kept = v(q)[(edge - 5) * 10] gt $half
    let errors = errors + (sent ne shown) + (earlier ne kept)
    let sent = v(d)[(edge - 25) * 10] gt $half
    let earlier = v(d)[(edge - 45) * 10] gt $half
    foreach register pmos_late_q nmos_late_q
      let shown = v($register)[(edge + 9) * 10] gt $half
      let kept = v($register)[(edge - 5) * 10] gt $half
      let errors = errors + (sent ne shown) + (earlier ne kept)
    end
    let k = k + 1
  end
  echo "errors = $&errors"
  destroy all
end
quit
.endc
.end

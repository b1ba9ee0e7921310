* Mid rail of the half-swing clock driver through a clock stop
.param period=20n ramp=20n run=0.4u
.param nmos_w=1.4u pmos_w=1.6u
.param flops=16 slices=23 wire=100f level=0

* A clocked inverter as the C2MOS latch plans it, as wide as n of them
.subckt clocked_inverter nclock pclock in out vdd vss n=1
xnc a nclock vss vss sg13_hv_nmos w={nmos_w * n} l=0.45u
xnd out in a vss sg13_hv_nmos w={nmos_w * n} l=0.45u
xpc b pclock vdd vdd sg13_hv_pmos w={pmos_w * n} l=0.40u
xpd out in b vdd sg13_hv_pmos w={pmos_w * n} l=0.40u
.ends

* The clocked devices of n flip-flops holding 0
.subckt flop_load ckn cknb ckp ckpb vdd vss n=1
xmaster_in cknb ckp vss vss vdd vss clocked_inverter n={n}
xmaster_hold ckn ckpb vdd vss vdd vss clocked_inverter n={n}
xslave_in ckn ckpb vss vss vdd vss clocked_inverter n={n}
xslave_hold cknb ckp vdd vss vdd vss clocked_inverter n={n}
.ends

* Supply ramp, the clock on from the start for 20 cycles, then stopped at the given level.
* The pulse source stops after its 20 pulses, since breakpoints all through the 10 ms stop
* would hold the time step at nanoseconds.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vunit unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period} 20)
bclk clk 0 v = v(vdd) * (time < run ? v(unit) : level)

xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
xslices hvdd vdd vss damask_hscap_1 m={slices}
xloads ckn cknb ckp ckpb vdd vss flop_load n={flops}
cckn ckn 0 {wire}
ccknb cknb 0 {wire}
cckp ckp 0 {wire}
cckpb ckpb 0 {wire}

.control
* The rated load stopped low and high, then the least load of one flip-flop and 2 slices
foreach case 0 1 2 3
  if $case < 2
    alterparam flops=16
    alterparam slices=23
    alterparam wire=100f
  else
    alterparam flops=1
    alterparam slices=2
    alterparam wire=1f
  end
  let held = $case - 2 * floor($case / 2)
  alterparam level=$&held
  reset
  tran 10n 10.4m 0 1u
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  let ratio = v(hvdd) / vdd_end
  * Through the 10 ms stop, and at its end
  meas tran stop_low min ratio from=0.4u to=10.4m
  meas tran stop_high max ratio from=0.4u to=10.4m
  meas tran stop_end find ratio at=10.4m
  echo "vh_stop_min_ratio = $&stop_low"
  echo "vh_stop_max_ratio = $&stop_high"
  echo "vh_stop_end_ratio = $&stop_end"
  destroy all
end
quit
.endc
.end

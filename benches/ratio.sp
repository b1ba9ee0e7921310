* Mid-rail equation on ideal capacitors and real latches
.param period=20n ramp=20n
.param held=1 low=0.45 high=0.55
.param ca=0 cb=0 cp=0 cn=0
.param real=0 both=1 pmos_only=1

* The driver, held or free, with ideal CA, CB and line capacitors. The PMOS
* lines' capacitors go to VDD and the NMOS lines' to VSS, as their gates do.
xdriver clk ckn cknb ckp ckpb hvdd vdd vss damask_hsdrv_1
cca hvdd vdd {ca}
ccb hvdd vss {cb}
cckp ckp vdd {cp}
cckpb ckpb vdd {cp}
cckn ckn vss {cn}
ccknb cknb vss {cn}
vvss vss 0 0

* The real load, present only in its own case: extracted latches with the data
* held at 0, each clock pin on the line of its own name. One group takes all
* four lines. The other takes the PMOS lines only, with its NMOS clock pins held
* off at VSS, so the PMOS lines carry more gates. The .if keeps them out of the
* other runs, because with m=0 ngspice finds their nodes singular and the
* ideal cases outrun the bench's minutes.
.if (real == 1)
xboth vss ckn cknb ckp ckpb qboth vdd vss damask_c2latch_1 m={both}
xpmos vss vss vss ckp ckpb qpmos vdd vss damask_c2latch_1 m={pmos_only}
.endif

* Held: VDD on from the start, HVDD held at the low level for three cycles,
* stepped to the high level with the clock stopped, then three more cycles.
* Free: the supply ramps with the clock stopped, and 40 cycles follow.
vvdd vdd 0 pwl(0 {held ? vdd : 0} {ramp} {vdd})
rhold hvdd level {held ? 0.01 : 1e15}
vhold level 0 pwl(0 {low * vdd} 72n {low * vdd} 73n {high * vdd} 1u {high * vdd})
vheld_low unit_held_low 0 pulse(0 1 10n 0.2n 0.2n {period/2 - 0.2n} {period} 3)
vheld_high unit_held_high 0 pulse(0 1 90n 0.2n 0.2n {period/2 - 0.2n} {period} 3)
vfree unit_free 0 pulse(0 1 40n 0.2n 0.2n {period/2 - 0.2n} {period} 40)
bclk clk 0 v = v(vdd) * (held ? v(unit_held_low) + v(unit_held_high) : v(unit_free))

.control
let half = 10e-9

* Measure the driver with HVDD held: charge per edge, keeper and HVDD capacitance
alterparam held=1
reset
tran 0.02n 150n
let vdd_level = v(vdd)[0]
let supplied = -i(vhold)
meas tran current_low avg supplied from=70.5n to=71.5n
meas tran current_high avg supplied from=86n to=88n
meas tran step_charge integ supplied from=72n to=80n
let step_net = step_charge - current_low * 0.5e-9 - current_high * 7.5e-9
echo "ratio held vdd=$&vdd_level low=$&current_low high=$&current_high step=$&step_net"
foreach edge 30 40 50 60 110 120 130 140
  let edge_from = $edge * 1e-9
  let edge_to = edge_from + half
  let quiet_from = edge_to - 1.5e-9
  let quiet_to = edge_to - 0.5e-9
  meas tran edge_charge integ supplied from=$&edge_from to=$&edge_to
  meas tran edge_current avg supplied from=$&quiet_from to=$&quiet_to
  let charge = edge_charge - edge_current * half
  echo "ratio edge at=$edge charge=$&charge"
end
destroy all

* Run each case free from power-up: CA, CB, and each PMOS and NMOS line
compose ca_list values 200e-15 200e-15 320e-15 240e-15 160e-15 200e-15 200e-15 200e-15
compose cb_list values 200e-15 200e-15 80e-15 160e-15 240e-15 200e-15 200e-15 200e-15
compose cp_list values 0 200e-15 200e-15 200e-15 200e-15 200e-15 160e-15 240e-15
compose cn_list values 0 200e-15 200e-15 200e-15 200e-15 160e-15 200e-15 160e-15
foreach case 0 1 2 3 4 5 6 7
  let ca_now = ca_list[$case]
  let cb_now = cb_list[$case]
  let cp_now = cp_list[$case]
  let cn_now = cn_list[$case]
  alterparam held=0
  alterparam ca=$&ca_now
  alterparam cb=$&cb_now
  alterparam cp=$&cp_now
  alterparam cn=$&cn_now
  reset
  tran 0.1n 840n
  meas tran power_up find v(hvdd) at=39.9n
  meas tran first find v(hvdd) at=49.9n
  let total = 0
  foreach sample 749.9 759.9 769.9 779.9 789.9 799.9 809.9 819.9 829.9 839.9
    meas tran before find v(hvdd) at={$sample}n
    let total = total + before
  end
  let settled = total / 10
  let vdd_level = v(vdd)[length(v(vdd)) - 1]
  echo "ratio case=$case ca=$&ca_now cb=$&cb_now cp=$&cp_now cn=$&cn_now vdd=$&vdd_level start=$&power_up first=$&first settled=$&settled"
  destroy all
end

* Run the real load free from power-up on 200 fF CA and CB: eight latches on
* every line and twelve more on each PMOS line
let ca_now = 200e-15
let cb_now = 200e-15
let both_now = 8
let pmos_now = 12
alterparam held=0
alterparam ca=$&ca_now
alterparam cb=$&cb_now
alterparam cp=0
alterparam cn=0
alterparam real=1
alterparam both=$&both_now
alterparam pmos_only=$&pmos_now
reset
tran 0.1n 840n
meas tran power_up find v(hvdd) at=39.9n
meas tran first find v(hvdd) at=49.9n
let total = 0
foreach sample 749.9 759.9 769.9 779.9 789.9 799.9 809.9 819.9 829.9 839.9
  meas tran before find v(hvdd) at={$sample}n
  let total = total + before
end
let settled = total / 10
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let nmos_gates = both_now
let pmos_gates = both_now + pmos_now
echo "ratio real ca=$&ca_now cb=$&cb_now ckn=$&nmos_gates cknb=$&nmos_gates ckp=$&pmos_gates ckpb=$&pmos_gates vdd=$&vdd_level start=$&power_up first=$&first settled=$&settled"
quit
.endc
.end

* Clock power of kojima16's registers
.include ../build/block/kojima16/kojima16_clocknet.sp
.param period=20n settle=6 cycles=15 kit_cycles=2
.param kit_vdd=1.2
.param kit_ck_load=200f kit_ckb_load=200f
.csparam period={period}
.csparam settle={settle}
.csparam cycles={cycles}
.csparam kit_cycles={kit_cycles}
.csparam kit_vdd={kit_vdd}

* Supplies, one that the registers and slices share and one for each clock
vvdd vdd 0 {vdd}
vvss vss 0 0
vdriver driver_vdd 0 {vdd}
vbuffer buffer_vdd 0 {vdd}
vkit kit_vdd 0 {kit_vdd}

* One 50 MHz clock for both registers and the same for the kit buffers, with
* CLK rising first at 10 ns. The kit's run stops the registers by running = 0.
vrunning running 0 1
vunit unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
bclk clk 0 v = v(vdd) * v(unit) * v(running)
vkit_unit kit_unit 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})

* Fixed data pattern into both first flip-flops, the exclusive or of two pulse
* trains of 3 and 5 cycles, which repeats every 15 cycles and changes on
* falling edges
vfirst first 0 pulse(0 1 {period} 0.2n 0.2n {period - 0.2n} {3 * period})
vsecond second 0 pulse(0 1 {period} 0.2n 0.2n {2 * period - 0.2n} {5 * period})
bd d 0 v = v(vdd) * abs(v(first) - v(second)) * v(running)

* Half-swing register, from the routed block's extraction that make block
* writes. The network's copy of the buffer's first inverter, which hangs on
* CLK there, drives a node of its own.
xdriver driver_clk ckn cknb ckp ckpb hvdd driver_vdd vss damask_hsdrv_1
xhalf driver_clk ckn cknb ckp ckpb hvdd clk vdd vss half_q spare_clock_n d kojima16_clocknet

* Full-swing register
xfull clk buffer_vdd vdd vss full_q d kojima16_clocknet_fullswing

* Kit buffers, one for each line, on the measured line capacitance. Of the
* kit's buffers, sg13g2_buf_4's transition into that load lies nearest that of
* damask_inv_4, which drives the lines, and the post step checks it.
bkit_clk kit_clk 0 v = {kit_vdd} * v(kit_unit)
bkit_clkb kit_clkb 0 v = {kit_vdd} * (1 - v(kit_unit))
xkit_ck kit_ck kit_clk kit_vdd vss sg13g2_buf_4
xkit_ckb kit_ckb kit_clkb kit_vdd vss sg13g2_buf_4
ckit_ck kit_ck 0 {kit_ck_load}
ckit_ckb kit_ckb 0 {kit_ckb_load}

* Start the mid rail at VDD/2, near where it settles, so that 6 cycles settle it
.ic v(hvdd)={vdd/2}

.control
set num_threads=1
save v(vdd) i(vdriver) i(vbuffer) i(vkit) v(hvdd) i(v.xfull.vck) i(v.xfull.vckb)
let stop = (settle + cycles + 0.5) * period
tran 1n $&stop

* Read whole cycles from a quarter period after a falling edge, when every
* line is still
let start = (settle + 0.25) * period
let end = start + cycles * period
let vdd_level = v(vdd)[0]
let driver_given = -i(vdriver)
let buffer_given = -i(vbuffer)
meas tran driver integ driver_given from=$&start to=$&end
meas tran buffer integ buffer_given from=$&start to=$&end
meas tran hvdd_start find v(hvdd) at=$&start
meas tran hvdd_end find v(hvdd) at=$&end

* Read each full-swing line's charge on its rising edges. ck rises in the
* half period about CLK rising, and ckb in the other.
let phase = time / period - floor(time / period)
let about_rise = (phase ge 0.25) and (phase lt 0.75)
let ck_rising = i(v.xfull.vck) * about_rise
let ckb_rising = i(v.xfull.vckb) * (1 - about_rise)
meas tran ck integ ck_rising from=$&start to=$&end
meas tran ckb integ ckb_rising from=$&start to=$&end
echo "clockpower run=registers vdd=$&vdd_level period=$&period from=$&start to=$&end driver=$&driver buffer=$&buffer hvdd_start=$&hvdd_start hvdd_end=$&hvdd_end ck=$&ck ckb=$&ckb"

* Run the kit buffers on the lines' capacitance, each line's charge over VDD,
* with the registers stopped
let ck_load = ck / (cycles * vdd_level)
let ckb_load = ckb / (cycles * vdd_level)
set ck_load = "$&ck_load"
set ckb_load = "$&ckb_load"
alter ckit_ck = $ck_load
alter ckit_ckb = $ckb_load
alter vrunning dc = 0
let stop = (kit_cycles + 1.5) * period
tran 1n $&stop
let start = 1.25 * period
let end = start + kit_cycles * period
let kit_given = -i(vkit)
meas tran kit integ kit_given from=$&start to=$&end
echo "clockpower run=kit cell=sg13g2_buf_4 against=damask_inv_4 vdd=$&kit_vdd period=$&period from=$&start to=$&end kit=$&kit ck_load=$ck_load ckb_load=$ckb_load"
quit
.endc
.end

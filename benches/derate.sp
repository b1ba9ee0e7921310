* Latch delays with the mid rail at a band edge
.param h=0.5

* The latch's clock lines swing over 0 to h VDD and h VDD to VDD, as the
* driver's do with its mid rail at h VDD, into 25 fF; the clock edges take
* 0.2 ns from 20% to 80%
xlatch d ckn cknb ckp ckpb q vdd 0 damask_c2latch_1
vvdd vdd 0 {vdd}
* Open from 0, closed at 1 ns, D = 1 at 2 ns, open at 4 ns (Q rises), closed
* at 10 ns, D = 0 at 11 ns, open at 13 ns (Q falls), then D turns over twice
* while the latch is open
vu u 0 pwl(0 1 1n 1 1.33333n 0 4n 0 4.33333n 1 10n 1 10.33333n 0 13n 0 13.33333n 1)
bckn ckn 0 v = v(u) * h * vdd
bcknb cknb 0 v = (1 - v(u)) * h * vdd
bckp ckp 0 v = h * vdd + v(u) * (1 - h) * vdd
bckpb ckpb 0 v = vdd - v(u) * (1 - h) * vdd
vd d 0 pwl(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0 20n 0 20.33333n {vdd} 26n {vdd} 26.33333n 0)
cload q 0 25f
.control
* Each band edge and the middle of the band
foreach level 0.4 0.5 0.6
  alterparam h=$level
  reset
  tran 1p 32n
  let vth = $level * v(vdd)[0] / 2
  let vmid = v(vdd)[0] / 2
  meas tran ck_rise trig v(ckn) val=$&vth td=3n rise=1 targ v(q) val=$&vmid td=3n rise=1
  meas tran ck_fall trig v(ckn) val=$&vth td=12n rise=1 targ v(q) val=$&vmid td=12n fall=1
  meas tran d_rise trig v(d) val=$&vmid td=19n rise=1 targ v(q) val=$&vmid td=19n rise=1
  meas tran d_fall trig v(d) val=$&vmid td=25n fall=1 targ v(q) val=$&vmid td=25n fall=1
  echo "mid rail $level VDD: CKN to Q rise $&ck_rise fall $&ck_fall, D to Q rise $&d_rise fall $&d_fall"
  destroy all
end
.endc
.end

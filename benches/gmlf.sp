* gmlf: transconductor offset and gm by field, hold droop from the lock level

* supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 bias
Cwvbn vbn 0 70f

* detector's output common mode and vctrl at 500 MHz at the locked corners, keyed by its supply
* Both come from the characterisation with the lane's loads: tt band 6, ss band 3, ff band 14.
* A corner that mixes process, supply and temperature otherwise gives both in its params. signoff
* writes those after the deck, so they replace the defaults here. The names are the bench's own
* because a corner's params reach every bench, and the sampler and delay decks have a vcm of their own.
.param detector_cm = {vdd < 1.75 ? 0.30 : (vdd > 1.85 ? 0.63 : 0.45)}
.param lock_vctrl = {vdd < 1.75 ? 0.81 : (vdd > 1.85 ? 0.91 : 0.86)}
Vcm cm 0 {detector_cm}
Vlow low 0 0
Vhigh high 0 {vdd}

* first copy: output held at the lock level, each g field in turn with the input at -10, 0, +10 mV
* Every step lasts 250 ns, as the mirrors take about 100 ns to settle, and the current is averaged
* over its last 50 ns.
Vhalf pdp cm pwl(0 -5m 250n -5m 251n 0m 500n 0m 501n 5m 750n 5m 751n -5m 1000n -5m 1001n 0m 1250n 0m
+ 1251n 5m 1500n 5m 1501n -5m 1750n -5m 1751n 0m 2000n 0m 2001n 5m 2250n 5m 2251n -5m 2500n -5m
+ 2501n 0m 2750n 0m 2751n 5m 3000n 5m)
Ehalf pdn cm pdp cm -1
Vg0 g0s 0 pwl(0 0 750n 0 751n {vdd} 1500n {vdd} 1501n 0 2250n 0 2251n {vdd})
Vg1 g1s 0 pwl(0 0 1500n 0 1501n {vdd})
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Vout vctrl 0 {lock_vctrl}
xgm pdp pdn high low low low g0 g1 vctrl vbn vdd 0 gmlf

* second copy: in hold, its filter charged to the lock level, loaded by the ring's control input
xhold cm cm low low low low low low vhold vbn vdd 0 gmlf
Cwvhold vhold 0 22f
* the ring's vctrl branch as in ring_bias: the gate of its wide long nfet over its degeneration
XMrv rpg vhold rdg 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRrv rdg 0 0 sky130_fd_pr__res_high_po w=0.69 l=36
XMrp rpg rpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwrpg rpg 0 3f
Cwrdg rdg 0 2f
.ic v(vhold)={lock_vctrl} v(xhold.vz)={lock_vctrl}

.control
set num_threads=1
option klu
tran 1n 10.3u 0 5n

* gm and offset by field, from the output current at -10, 0 and +10 mV
let gm = vector(4)
let offset = vector(4)
let k = 0
while k < 4
  let t2 = 750e-9*k + 250e-9
  let t1 = t2 - 50e-9
  let ilow = 1
  meas tran ilow avg i(vout) from=$&t1 to=$&t2
  let t1 = t1 + 250e-9
  let t2 = t2 + 250e-9
  let imid = 1
  meas tran imid avg i(vout) from=$&t1 to=$&t2
  let t1 = t1 + 250e-9
  let t2 = t2 + 250e-9
  let ihigh = 1
  meas tran ihigh avg i(vout) from=$&t1 to=$&t2
  if ilow = 1 | imid = 1 | ihigh = 1
    echo "gmlf: a current average did not run"
    quit 1
  end
  let slope = (ihigh - ilow)/20e-3
  let gm[k] = abs(slope)*1e6
  let offset[k] = imid/slope*1e3
  let k = k + 1
end

* hold droop over 10 us from 0.2 us
meas tran vstart find v(vhold) at=0.2u
meas tran vend find v(vhold) at=10.2u
let droop = (vend - vstart)*1e3

let gm0_ua_per_v = gm[0]
let gm1_ua_per_v = gm[1]
let gm2_ua_per_v = gm[2]
let gm3_ua_per_v = gm[3]
echo "gm0_ua_per_v = $&gm0_ua_per_v"
echo "gm1_ua_per_v = $&gm1_ua_per_v"
echo "gm2_ua_per_v = $&gm2_ua_per_v"
echo "gm3_ua_per_v = $&gm3_ua_per_v"
let offset_mv = abs(offset[2])
let offset_signed_mv = offset[2]
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
let droop_mv_per_10us = abs(droop)
echo "droop_mv_per_10us = $&droop_mv_per_10us"
echo "droop_signed_mv_per_10us = $&droop"
.endc
.end

* ring: loaded ring and clock buffers at the tt default band and vctrl, then band changes

* supplies, ring and clock buffers on their own sources for current
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vddc vddc 0 {vdd}

* bias reference
Iref vdd iref 50u
xbias iref vbn vdd 0 bias
Cwvbn vbn 0 70f

* vctrl through the filter's impedance: 0.93 V, then 0.83 V at 40 ns and 1.03 V at 80 ns
Vctl vset 0 pwl(0 0.93 40n 0.93 40.1n 0.83 80n 0.83 80.1n 1.03)
Rctl vset vctrl 10k
Cctl vctrl 0 0.2p

* band 5, band 10 from 120 ns and band 5 again from 150 ns, so every cap switches twice
Vb0 b0s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 150n 0 150.1n {vdd})
Vb1 b1s 0 pwl(0 0 120n 0 120.1n {vdd} 150n {vdd} 150.1n 0)
Vb2 b2s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 150n 0 150.1n {vdd})
Vb3 b3s 0 pwl(0 0 120n 0 120.1n {vdd} 150n {vdd} 150.1n 0)
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k

* ring, started away from its balanced point
xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 ring
.ic v(s1p)=1.7 v(s1n)=0.9

* detector on every phase, data held at 50 mV, and 60 um of wire a phase
Vdcm dcm 0 1.45
Vddf ddf dcm 50m
Rdp ddf dinp 400
Rdn dcm dinn 400
xpd dinp dinn s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 0 0 0 0 pdp pdn vbn vdd 0 pd
Cpdp pdp 0 11f
Cpdn pdn 0 11f
Cs1p s1p 0 14f
Cs1n s1n 0 14f
Cs2p s2p 0 14f
Cs2n s2n 0 14f
Cs3p s3p 0 14f
Cs3n s3n 0 14f
Cs4p s4p 0 14f
Cs4n s4n 0 14f

* clock buffers
xck0 s1p s1n ck0 ck4 vbn vddc 0 ckbuf
xck1 s2p s2n ck1 ck5 vbn vddc 0 ckbuf
xck2 s3p s3n ck2 ck6 vbn vddc 0 ckbuf
xck3 s4p s4n ck3 ck7 vbn vddc 0 ckbuf

* samplers on ck1, ck3, ck5, ck7 with 80 um of wire, inputs held at 50 mV
xsa0 dinp dinn ck1 q0 q0b vdd 0 sa
xsa1 dinp dinn ck3 q1 q1b vdd 0 sa
xsa2 dinp dinn ck5 q2 q2b vdd 0 sa
xsa3 dinp dinn ck7 q3 q3b vdd 0 sa
Cck1 ck1 0 17f
Cck3 ck3 0 17f
Cck5 ck5 0 17f
Cck7 ck7 0 17f

* deserialiser clock inputs on ck0, ck2, ck4, ck6 (one 4/2 um inverter each) with 80 um of wire
XMd0p dk0 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd0n dk0 ck0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2p dk2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2n dk2 ck2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4p dk4 ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4n dk4 ck4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6p dk6 ck6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd6n dk6 ck6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdk0 dk0 0 10f
Cdk2 dk2 0 10f
Cdk4 dk4 0 10f
Cdk6 dk6 0 10f
Cck0 ck0 0 20f
Cck2 ck2 0 20f
Cck4 ck4 0 20f
Cck6 ck6 0 20f

.control
set num_threads=1
option klu
tran 5p 226n

* every measurement starts at -1 and is checked before use
let ta = -1
let tb = -1
let tlow = -1
let tlow2 = -1
let thigh = -1
let thigh2 = -1
let tearly = -1
let tearly2 = -1
let tlate = -1
let tlate2 = -1
meas tran ta when v(s1p)=v(s1n) rise=1 td=24n
meas tran tb when v(s1p)=v(s1n) rise=4 td=24n
meas tran tlow when v(s1p)=v(s1n) rise=1 td=64n
meas tran tlow2 when v(s1p)=v(s1n) rise=4 td=64n
meas tran thigh when v(s1p)=v(s1n) rise=1 td=104n
meas tran thigh2 when v(s1p)=v(s1n) rise=4 td=104n
meas tran tearly when v(s1p)=v(s1n) rise=1 td=170n
meas tran tearly2 when v(s1p)=v(s1n) rise=4 td=170n
meas tran tlate when v(s1p)=v(s1n) rise=1 td=214n
meas tran tlate2 when v(s1p)=v(s1n) rise=4 td=214n
if ta < 0 or tb < 0 or tlow < 0 or tlow2 < 0 or thigh < 0 or thigh2 < 0 or tearly < 0 or tearly2 < 0 or tlate < 0 or tlate2 < 0
  echo ring: the ring did not oscillate in every segment
  quit 1
end
let period = (tb - ta)/3
let f_mhz = 1e-6/period
let kvco = 1e-6*(3/(thigh2 - thigh) - 3/(tlow2 - tlow))/0.2

* band 5 at 1.03 V settled after the trip through band 10 against before it, then its drift over 44 ns
let f_before = 3/(thigh2 - thigh)
let f_early = 3/(tearly2 - tearly)
let f_late = 3/(tlate2 - tlate)
let back = 100*abs(f_early - f_before)/f_before
let drift = 100*abs(f_late - f_early)/f_early

* currents and levels over whole periods
let iring = 1
let ickbuf = 1
let vmax = -1
let vmin = -1
meas tran iring avg i(vddr) from=$&ta to=$&tb
meas tran ickbuf avg i(vddc) from=$&ta to=$&tb
meas tran vmax max v(s1p) from=$&ta to=$&tb
meas tran vmin min v(s1p) from=$&ta to=$&tb
if iring > 0 or ickbuf > 0 or vmax < 0 or vmin < 0
  echo ring: current or level not measured
  quit 1
end

* clock edges at half the supply: first rise of each phase after ck0's, then its fall
let half = 0.5*mean(v(vddc))
let r = vector(9)
let f = vector(8)
let r0 = -1
meas tran r0 when v(ck0)=$&half rise=1 td=$&ta
if r0 < 0
  echo ring: no clock on ck0
  quit 1
end
let tx = -1
let tstart = r0 - period
meas tran tx when v(s1p)=v(s1n) rise=1 td=$&tstart
let r[0] = r0
let tstart = r0 + 1p
let k = 1
while k < 8
  let edge = -1
  meas tran edge when v(ck$&k)=$&half rise=1 td=$&tstart
  if edge < 0
    echo ring: no clock on ck$&k
    quit 1
  end
  let r[k] = edge
  let k = k + 1
end
let r[8] = r0 + period
let k = 0
while k < 8
  let edge = -1
  let tstart = r[k]
  meas tran edge when v(ck$&k)=$&half fall=1 td=$&tstart
  if edge < 0
    echo ring: ck$&k does not fall
    quit 1
  end
  let f[k] = edge
  let k = k + 1
end
if tx < 0
  echo ring: no crossing of S1 before ck0
  quit 1
end
let spacing = vector(8)
let k = 0
while k < 8
  let spacing[k] = r[k+1] - r[k] - period/8
  let k = k + 1
end
let duty = 100*(f - r[0,7])/period - 50

let current = -1e3*iring
let cm = (vmax + vmin)/2
let swing = 2*(vmax - vmin)
let delay = 1e12*(r0 - tx)
let spacing_err = 1e12*vecmax(abs(spacing))
let duty_err = vecmax(abs(duty))
let ckbuf_current = -1e3*ickbuf/4
echo ring.f_mhz = $&f_mhz
echo ring.kvco_mhz_per_v = $&kvco
echo ring.band_return_pct = $&back
echo ring.band_drift_pct = $&drift
echo ring.current_ma = $&current
echo ring.cm_v = $&cm
echo ring.swing_vppd = $&swing
echo ckbuf.delay_ps = $&delay
echo ckbuf.spacing_err_ps = $&spacing_err
echo ckbuf.duty_err_pct = $&duty_err
echo ckbuf.current_ma = $&ckbuf_current
.endc
.end

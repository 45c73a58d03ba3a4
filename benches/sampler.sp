sampler offset and resolution time, one untrimmed StrongARM

.param vcm = {vdd - 0.3}
.param rlim = 400

* supplies
Vsup vdd 0 {vdd}
Vckdd vddck 0 {vdd}

* limiter output: its common mode and 400 ohm loads
Vdiff ndiff 0 0
Vpre npre 0 0
Vfirst nfirst 0 pulse(1 0 1.9n 20p 20p 10n 20n)
Bsrcp srcp 0 V = vcm + 0.5*(v(ndiff) + v(npre)*v(nfirst))
Bsrcn srcn 0 V = vcm - 0.5*(v(ndiff) + v(npre)*v(nfirst))
Rlimp srcp inp {rlim}
Rlimn srcn inn {rlim}
Climp inp 0 20f
Climn inn 0 20f

* clock through a copy of the clock buffer's output stage
Vck ckin 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
Rck ckin cksrc 200
XMb1p ckm cksrc vddck vddck sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMb1n ckm cksrc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2p clk ckm vddck vddck sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMb2n clk ckm 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cwckm ckm 0 6f
Cwclk clk 0 20f

* device under test
Xdut inp inn clk q qb vdd 0 sa

* next stage, about one flip-flop input on each output
XMlqp qo q vddck vddck sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlqn qo q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlbp qbo qb vddck vddck sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlbn qbo qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cwq q 0 5f
Cwqb qb 0 5f
Cwqo qo 0 1f
Cwqbo qbo 0 1f

.control
set num_threads=1
option noinit
let failed = 0

* threshold search, once after each preset decision
let presets = vector(2)
let presets[0] = 0.05
let presets[1] = -0.05
let thresholds = vector(2)
let side = 0
while side lt 2
  alter vpre dc = presets[side]
  let lo = -0.1
  let hi = 0.1
  let step = 0
  while step lt 10
    let mid = (lo + hi)/2
    alter vdiff dc = mid
    tran 2p 4.4n
    let dq = v(q) - v(qb)
    let dqend = 0
    meas tran dqend find dq at=4.2n
    if dqend = 0
      let failed = 1
    end
    if dqend gt 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let thresholds[side] = (lo + hi)/2
  let side = side + 1
end

* search must not stick at the ends of the range
let span = 0.1 - 1e-3
if abs(thresholds[0]) gt span
  let failed = 1
end
if abs(thresholds[1]) gt span
  let failed = 1
end
let offset = (thresholds[0] + thresholds[1])/2
let hysteresis = abs(thresholds[0] - thresholds[1])

* clock to the later of q, qb for 10 mV beyond the threshold, both signs
let polarity = vector(2)
let polarity[0] = 1
let polarity[1] = -1
let delays = vector(2)
let currents = vector(2)
let side = 0
while side lt 2
  alter vdiff dc = offset + 0.01*polarity[side]
  alter vpre dc = -0.1*polarity[side]
  tran 2p 4.4n
  let vhalf = v(vdd)[0]/2
  let tclk = -1
  let tq = -1
  let tqb = -1
  let isup = 1
  meas tran tclk when v(clk)=vhalf rise=1 td=2.2n
  meas tran tq when v(q)=vhalf cross=1 td=2.2n
  meas tran tqb when v(qb)=vhalf cross=1 td=2.2n
  meas tran isup avg i(vsup) from=0.4n to=4.4n
  if tclk lt 0 | tq lt 0 | tqb lt 0 | isup gt 0
    let failed = 1
  end
  if tq gt tqb
    let delays[side] = tq - tclk
  else
    let delays[side] = tqb - tclk
  end
  let currents[side] = -isup
  destroy all
  let side = side + 1
end

if delays[0] lt 0
  let failed = 1
end
if delays[1] lt 0
  let failed = 1
end
let resolve = vecmax(delays)
let current = mean(currents)

let offset_mv = abs(offset)*1e3
let offset_signed_mv = offset*1e3
let hysteresis_mv = hysteresis*1e3
let resolve_ps = resolve*1e12
let current_ua = current*1e6
if failed gt 0
  echo "sampler: search or measure failed"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "resolve_ps = $&resolve_ps"
echo "current_ua = $&current_ua"
quit 0
.endc
.end

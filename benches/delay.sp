delay line: code stepped 0 to 63 in one transient, delay of every code

.param tw = 5n
.param t0 = 5n
.param vcm = 1.45
.param amp = 0.125

* supplies, the line on its own source for its current
Vsup vdd 0 {vdd}
Vline vdl 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* limiter output: 500 mVppd, 60 ps edges, 1 kOhm loads and the lane's 29 fF spine
* Each 5 ns window rises after a long run of zeros, falls after two ones at 1 ns, then
* carries a single zero and a single one. Sources are behavioural because the rounded
* breakpoints of periodic sources stall the time step.
.func edge(at) {min(1, max(0, (time - tw*floor(time/tw) - at)/75p))}
Bdp srcp 0 V = vcm - amp + 2*amp*(edge(0) - edge(1n) + edge(1.5n) - edge(2n))
Bdn srcn 0 V = vcm + amp - 2*amp*(edge(0) - edge(1n) + edge(1.5n) - edge(2n))
Rdp srcp inp 1k
Rdn srcn inn 1k
Cwinp inp 0 29f
Cwinn inn 0 29f

* code: bit b is a square wave of 2^b windows with 100 ps ramps, so window k holds code k
* The code changes 1 ns before its window, once the last edge has left the line.
.param ramp = {100p/tw}
.func kwin() {max(0, (time - t0 + 1n)/tw)}
.func phase(period) {kwin() - period*floor(kwin()/period)}
.func bit(half) {vdd*min(1, max(0, (phase(2*half) - half)/ramp))*min(1, max(0, (2*half - phase(2*half))/ramp))}
Bc0 s0 0 V = bit(1)
Bc1 s1 0 V = bit(2)
Bc2 s2 0 V = bit(4)
Bc3 s3 0 V = bit(8)
Bc4 s4 0 V = bit(16)
Bc5 s5 0 V = bit(32)
Rc0 s0 c0 1k
Rc1 s1 c1 1k
Rc2 s2 c2 1k
Rc3 s3 c3 1k
Rc4 s4 c4 1k
Rc5 s5 c5 1k

Xdut inp inn c0 c1 c2 c3 c4 c5 outp outn vbn vdl 0 dly

* detector input until lane/pd.sp exists: CML gate and wire, 20 fF a side
Cpdp outp 0 20f
Cpdn outn 0 20f

.control
set num_threads=1
tran 2p 325n 0 10p
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let t0 = 5e-9
let tw = 5e-9
let failed = 0
let st0 = vector(17)*0
let st63 = vector(17)*0

* delay of every code, mean of the two long-run edges
echo "code delay_ps" > delay_table.txt
let k = 0
while k < 64
  let ts = t0 + k*tw - 0.2e-9
  let tlate = ts + 4e-9
  let r1i = -1
  let f1i = -1
  let r2i = -1
  let f2i = -1
  meas tran r1i when vi=0 rise=1 td=$&ts
  meas tran f1i when vi=0 fall=1 td=$&ts
  meas tran r2i when vi=0 rise=2 td=$&ts
  meas tran f2i when vi=0 fall=2 td=$&ts
  let r1o = -1
  let f1o = -1
  let r2o = -1
  let f2o = -1
  meas tran r1o when vo=0 rise=1 td=$&r1i
  meas tran f1o when vo=0 fall=1 td=$&r1i
  meas tran r2o when vo=0 rise=2 td=$&r1i
  meas tran f2o when vo=0 fall=2 td=$&r1i
  if r1i < ts | f1i < ts | r2i < ts | f2i < ts | r1o < r1i | f1o < f1i | r2o < r2i | f2o < f2i | f2o > tlate
    let failed = failed + 1
    echo "$&k failed" >> delay_table.txt
  else
    let dl = 0.5*(r1o - r1i + f1o - f1i)*1e12
    echo "$&k $&dl" >> delay_table.txt
  end

  * one-bit edges against the long runs, at both ends of the code
  if k = 0 | k = 63
    let sr = abs((r2o - r2i) - (r1o - r1i))*1e12
    let sf = abs((f2o - f2i) - (f1o - f1i))*1e12
    let shift = sr
    if sf > sr
      let shift = sf
    end
    if k = 0
      let shift0 = shift
    else
      let shift63 = shift
    end
  end

  * stage by stage, rising long-run edge
  if k = 0 | k = 63
    let tprev = r1i
    let j = 1
    while j < 18
      set jj = $&j
      let jm = j - 1
      let tc = -1
      if j < 17
        let vs = v(xdut.a{$jj}p) - v(xdut.a{$jj}n)
        meas tran tc when vs=0 rise=1 td=$&tprev
      else
        let tc = r1o
      end
      if tc < tprev
        let failed = failed + 1
      end
      if k = 0
        let st0[$&jm] = tc - tprev
      else
        let st63[$&jm] = tc - tprev
      end
      let tprev = tc
      let j = j + 1
    end
  end
  let k = k + 1
end

* slowest stage at code 63 and the largest share of the range in one stage
let stage_max_ps = vecmax(st63)*1e12
let stage_add_ps = vecmax(st63 - st0)*1e12

* output level to the detector in the quiet part of the first and last windows
let vcmo = 0.5*(v(outp) + v(outn))
meas tran vomax0 max vo from=5n to=8.9n
meas tran vomin0 min vo from=5n to=8.9n
meas tran vomax63 max vo from=320n to=323.9n
meas tran vomin63 min vo from=320n to=323.9n
meas tran cmo avg vcmo from=5n to=325n
let out_mvppd = 1e3*(vomax0 - vomin0)
if vomax63 - vomin63 < vomax0 - vomin0
  let out_mvppd = 1e3*(vomax63 - vomin63)
end
meas tran iline avg i(vline) from=0 to=325n
let line_ma = -iline*1e3
echo "pulse_shift0_ps = $&shift0"
echo "pulse_shift63_ps = $&shift63"
echo "stage_max_ps = $&stage_max_ps"
echo "stage_add_ps = $&stage_add_ps"
echo "out_mvppd = $&out_mvppd"
echo "out_cm_v = $&cmo"
echo "line_ma = $&line_ma"
echo "failed_edges = $&failed"
.endc
.end

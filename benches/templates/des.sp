deserialiser bench: four samplers and des on a PRBS7 at 2 Gb/s, clk250 from power-up

.param vcm = {vdd - 0.3}
.param rlim = 400

* supplies, the lane's ramping up from zero
Vdes vdd_des 0 pwl(0 0 2n {vdd})
Vsa vdd_sa 0 pwl(0 0 2n {vdd})
Vckdd vddck 0 {vdd}

* PRBS7 at 400 mVppd, bit k from k*500 ps, 60 ps edges (10-90 %)
@PWL@
Bsrcp srcp 0 V = vcm + 0.1*v(pattern)
Bsrcn srcn 0 V = vcm - 0.1*v(pattern)
Rlimp srcp inp {rlim}
Rlimn srcn inn {rlim}
Climp inp 0 20f
Climn inn 0 20f

* eight ring phases, ck(j) rising at j*250 ps, each through a two-inverter buffer
.subckt bench_clock_buffer in out vdd
XM1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1n mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2n out mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwmid mid 0 2f
Cwout out 0 10f
.ends bench_clock_buffer
Vck0 cks0 0 pulse(0 {vdd} 0 60p 60p 0.94n 2n)
Vck1 cks1 0 pulse(0 {vdd} 0.25n 60p 60p 0.94n 2n)
Vck2 cks2 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
Vck3 cks3 0 pulse(0 {vdd} 0.75n 60p 60p 0.94n 2n)
Vck4 cks4 0 pulse(0 {vdd} 1n 60p 60p 0.94n 2n)
Vck5 cks5 0 pulse(0 {vdd} 1.25n 60p 60p 0.94n 2n)
Vck6 cks6 0 pulse(0 {vdd} 1.5n 60p 60p 0.94n 2n)
Vck7 cks7 0 pulse(0 {vdd} 1.75n 60p 60p 0.94n 2n)
Rck0 cks0 ckr0 200
Rck1 cks1 ckr1 200
Rck2 cks2 ckr2 200
Rck3 cks3 ckr3 200
Rck4 cks4 ckr4 200
Rck5 cks5 ckr5 200
Rck6 cks6 ckr6 200
Rck7 cks7 ckr7 200
Xb0 ckr0 ck0 vddck bench_clock_buffer
Xb1 ckr1 ck1 vddck bench_clock_buffer
Xb2 ckr2 ck2 vddck bench_clock_buffer
Xb3 ckr3 ck3 vddck bench_clock_buffer
Xb4 ckr4 ck4 vddck bench_clock_buffer
Xb5 ckr5 ck5 vddck bench_clock_buffer
Xb6 ckr6 ck6 vddck bench_clock_buffer
Xb7 ckr7 ck7 vddck bench_clock_buffer

* reset held low for 30 ns
Vrst rstsrc 0 pwl(0 0 30n 0 30.1n {vdd})
Rrst rstsrc rstb 1k

* samplers and deserialiser
Xsa0 inp inn ck1 d0 db0 vdd_sa 0 sa
Xsa1 inp inn ck3 d1 db1 vdd_sa 0 sa
Xsa2 inp inn ck5 d2 db2 vdd_sa 0 sa
Xsa3 inp inn ck7 d3 db3 vdd_sa 0 sa
Xdes d0 d1 d2 d3 ck0 ck2 ck4 ck6 rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd_des 0 des

* logic inputs
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f
Cclk250 clk250 0 30f

.control
set num_threads=1
option noinit
let failed = 0
tran 5p 100n
let vh = v(vddck)[0]/2

* clk250 while reset is held
let tr2 = -1
let tr6 = -1
meas tran tr2 when v(clk250)=vh rise=2 td=3n
meas tran tr6 when v(clk250)=vh rise=6 td=3n
if tr2 lt 0 | tr6 lt 0 | tr6 gt 30n
  let failed = 1
end
let period_reset = (tr6 - tr2)/4

* outputs cleared in reset
let reset_high = 0
let qat = 0
meas tran qat max v(q0) from=20n to=29n
let reset_high = reset_high + (qat gt vh)
meas tran qat max v(q3) from=20n to=29n
let reset_high = reset_high + (qat gt vh)
meas tran qat max v(q7) from=20n to=29n
let reset_high = reset_high + (qat gt vh)

* words captured on clk250 rising
let nword = 14
let captured = vector(8*nword)
let word = 0
while word lt nword
  let edge = word + 1
  let tcap = -1
  meas tran tcap when v(clk250)=vh rise=$&edge td=36n
  if tcap lt 0
    let failed = 1
  end
  let bit = 0
  while bit lt 8
    let qv = -1
    meas tran qv find v(q$&bit) at=$&tcap
    if qv lt 0
      let failed = 1
    end
    let captured[8*word + bit] = qv gt vh
    let bit = bit + 1
  end
  let word = word + 1
end

* the PRBS7 that was sent
let prbs = vector(127)
let state = unitvec(7)
let k = 0
while k lt 127
  let prbs[k] = state[6]
  let feedback = state[6] + state[5] - 2*state[6]*state[5]
  let j = 6
  while j gt 0
    let state[j] = state[j - 1]
    let j = j - 1
  end
  let state[0] = feedback
  let k = k + 1
end

* align on the first word, then compare every bit in order
let start = -1
let offset = 0
while offset lt 127
  let mismatches = 0
  let bit = 0
  while bit lt 8
    let index = offset + bit - 127*floor((offset + bit)/127)
    let mismatches = mismatches + abs(captured[bit] - prbs[index])
    let bit = bit + 1
  end
  if mismatches = 0
    if start lt 0
      let start = offset
    end
  end
  let offset = offset + 1
end
let errors = 0
if start lt 0
  let failed = 1
else
  let n = 0
  while n lt 8*nword
    let index = start + n - 127*floor((start + n)/127)
    let errors = errors + abs(captured[n] - prbs[index])
    let n = n + 1
  end
end

* supply currents over whole clk250 periods
let ides = 1
let isa = 1
meas tran ides avg i(vdes) from=40n to=96n
meas tran isa avg i(vsa) from=40n to=96n

let clk250_reset_period_ns = period_reset*1e9
let des_bits = 8*nword
let des_errors = errors
let des_current_ua = -ides*1e6
let sa_current_ua = -isa*1e6/4
if failed gt 0 | ides gt 0 | isa gt 0
  echo "des: a measure failed"
  quit 1
end
echo "clk250_reset_period_ns = $&clk250_reset_period_ns"
echo "reset_outputs_high = $&reset_high"
echo "des_bits = $&des_bits"
echo "des_errors = $&des_errors"
echo "des_current_ua = $&des_current_ua"
echo "sa_current_ua = $&sa_current_ua"
quit 0
.endc
.end

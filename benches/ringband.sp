* ringband: loaded ring at bands 0 and 15, vctrl at 0.7, 0.5 and 0.3 of the supply

* supplies, ring on its own source
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* bias reference
Iref vdd iref 50u
xbias iref vbn vdd 0 bias
Cwvbn vbn 0 70f

* vctrl at 0.7, 0.5 and 0.3 of the supply, stepped through 1 kohm so each step settles in 1 ns
Vctl vset 0 pwl(0 {0.7*vdd} 22n {0.7*vdd} 22.1n {0.5*vdd} 36n {0.5*vdd} 36.1n {0.3*vdd})
Rctl vset vctrl 1k
Cctl vctrl 0 0.2p

* band held from the start of each run, 0 or 15; the control section sets it
.param top = 0
Vb0 b0s 0 {top*vdd}
Vb1 b1s 0 {top*vdd}
Vb2 b2s 0 {top*vdd}
Vb3 b3s 0 {top*vdd}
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

* clock buffers, each output with a sampler clock or a deserialiser inverter and 80 um of wire
xck0 s1p s1n ck0 ck4 vbn vdd 0 ckbuf
xck1 s2p s2n ck1 ck5 vbn vdd 0 ckbuf
xck2 s3p s3n ck2 ck6 vbn vdd 0 ckbuf
xck3 s4p s4n ck3 ck7 vbn vdd 0 ckbuf
Cck0 ck0 0 27f
Cck1 ck1 0 37f
Cck2 ck2 0 27f
Cck3 ck3 0 37f
Cck4 ck4 0 27f
Cck5 ck5 0 37f
Cck6 ck6 0 27f
Cck7 ck7 0 37f

.control
set num_threads=1
option klu

* one run a band; each vctrl level settles 8 ns before a period of S1 is timed
let run = 0
while run < 2
  if run = 1
    alterparam top = 1
    reset
  end
  tran 10p 52n
  let level = 0
  while level < 3
    let start = 14n + 14n*level
    let stop = 22n + 14n*level
    if level = 2
      let stop = 52n
    end
    let ta = -1
    let tb = -1
    meas tran ta when v(s1p)=v(s1n) cross=1 td=$&start
    meas tran tb when v(s1p)=v(s1n) cross=3 td=$&start
    if ta < 0 or tb < 0 or tb > stop
      echo ringband: no full period at run $&run, level $&level
      quit 1
    end
    let f = 1e-6/(tb - ta)
    if run = 0
      set f0_$&level = "$&f"
    else
      set f15_$&level = "$&f"
    end
    let level = level + 1
  end
  let run = run + 1
end

* levels run 0.7, 0.5, 0.3 of the supply
let b0v07 = $f0_0
let b0v05 = $f0_1
let b0v03 = $f0_2
let b15v07 = $f15_0
let b15v05 = $f15_1
let b15v03 = $f15_2

* margin: the nearer end of the covered range from 500 MHz, negative outside it
let above = 100*(b0v07/500 - 1)
let below = 100*(1 - b15v03/500)
let margin = above
if below lt above
  let margin = below
end

* Bands between the two ends are estimated: at fixed vctrl the period rises linearly with the band's cap.
* band_mid is the band for 500 MHz at 0.5 of the supply, and span_steps counts the band steps there that one
* band's vctrl span covers.
let period0 = 1/b0v05
let slope = (1/b15v05 - period0)/15
let mid = (1/500 - period0)/slope
let near = mid
if near lt 0
  let near = 0
end
if near gt 14
  let near = 14
end
let step = 1 + slope/(period0 + near*slope)
let span = b0v07/b0v03
if b15v07/b15v03 lt span
  let span = b15v07/b15v03
end
let steps = ln(span)/ln(step)
let inside = 0
if margin gt 0 and steps ge 1
  let inside = 1
end

echo f_b0_v03_mhz = $&b0v03
echo f_b0_v05_mhz = $&b0v05
echo f_b0_v07_mhz = $&b0v07
echo f_b15_v03_mhz = $&b15v03
echo f_b15_v05_mhz = $&b15v05
echo f_b15_v07_mhz = $&b15v07
echo band_mid = $&mid
echo span_steps = $&steps
echo inside = $&inside
echo centre_margin_pct = $&margin
.endc
.end

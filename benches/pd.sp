* pd: detector output against data phase on the transistor ring, transition densities 0.25 and 0.75

* supplies, the detector on its own source for its current
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* bias reference
Iref vdd iref 50u
xbias iref vbn vdd 0 bias
Cwvbn vbn 0 70f

* ring on a bench control voltage through the filter's impedance
* Band and vctrl for 500 MHz at each corner from the ring characterisation, keyed by its supply:
* tt band 6, ss band 3, ff band 14. The tt and ff vctrl are 13 mV above and 53 mV below the
* characterisation's 0.844 and 0.961 V, where this bench ran the ring 0.5 % slow and 1.7 % fast.
.param vctl = {vdd < 1.75 ? 0.807 : (vdd > 1.85 ? 0.908 : 0.857)}
.param band0 = {vdd < 1.75 ? vdd : 0}
.param band2 = {vdd < 1.75 ? 0 : vdd}
.param band3 = {vdd > 1.85 ? vdd : 0}
Vctl vset 0 {vctl}
Rctl vset vctrl 10k
Cctl vctrl 0 0.2p
Vb0 b0s 0 {band0}
Vb1 b1s 0 {vdd}
Vb2 b2s 0 {band2}
Vb3 b3s 0 {band3}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring

* full swing from the start: S1 at its peak, the others 45 degrees apart
.ic v(s1p)=1.7 v(s1n)=0.7 v(s2p)=1.55 v(s2n)=0.85 v(s3p)=1.2 v(s3n)=1.2 v(s4p)=0.85 v(s4n)=1.55

* phase wires to one clock buffer and the detector
Cws1p s1p 0 14f
Cws1n s1n 0 14f
Cws2p s2p 0 14f
Cws2n s2n 0 14f
Cws3p s3p 0 14f
Cws3n s3n 0 14f
Cws4p s4p 0 14f
Cws4n s4n 0 14f

* clock buffers, loaded with a sampler clock or two retiming flops and 80 um of wire
xck0 s1p s1n ck0 ck4 vbn vdd 0 ckbuf
xck1 s2p s2n ck1 ck5 vbn vdd 0 ckbuf
xck2 s3p s3n ck2 ck6 vbn vdd 0 ckbuf
xck3 s4p s4n ck3 ck7 vbn vdd 0 ckbuf
Cck0 ck0 0 37f
Cck1 ck1 0 37f
Cck2 ck2 0 37f
Cck3 ck3 0 37f
Cck4 ck4 0 37f
Cck5 ck5 0 37f
Cck6 ck6 0 37f
Cck7 ck7 0 37f

* data: two repeating 16-bit patterns, one muted at a time
* density 0.25: runs 5 5 5 1; density 0.75: runs 1 1 2 1 2 1 2 1 2 1 1 1
* Each source makes one run of ones; the control section sets levels, period and phase.
Vq1 dq 0 0
Vq2 q1 dq 0
Vr1 q2 q1 0
Vr2 q3 q2 0
Vr3 q4 q3 0
Vr4 q5 q4 0
Vr5 q6 q5 0
Vr6 q7 q6 0
Edp dsp 0 q7 0 0.4
Vdpo dsp2 dsp 1.15
Edn dsn 0 q7 0 -0.4
Vdno dsn2 dsn 1.55
Rdp dsp2 inp 50
Rdn dsn2 inn 50
Cpadp inp 0 20f
Cpadn inn 0 20f

* limiter to the detector, as in the lane (delay line left out)
xlim inp inn dp dn vbn vdd 0 lim
Cwdp dp 0 9f
Cwdn dn 0 9f

* detector, R_D and C_S at code 3 and 0, loaded by the transconductor
Vrd0 rd0 0 {vdd}
Vrd1 rd1 0 {vdd}
Vcs0 cs0 0 0
Vcs1 cs1 0 0
xpd dp dn s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1 pdp pdn vbn vddp 0 pd
Cwpdp pdp 0 11f
Cwpdn pdn 0 11f
Vpden pd_en 0 {vdd}
Vlow low 0 0
Vg gsel 0 0
Vfilt vfilt 0 0.9
xgmlf pdp pdn pd_en low low low gsel gsel vfilt vbn vdd 0 gmlf

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* schedule: the ring settles with the data off, then six phases at density 0.75 (12 ns each)
* and six at 0.25 (16 ns each, the first 24 ns); the last 8 ns of each are averaged.
* The 0.25 sweep starts just after the 0.75 curve's drop, so its slow settling never has to
* cross the unstable zero. Plain variables carry numbers between plots.
set nphasev = 6
set toffv = 16e-9
set t75v = 12e-9
set t25v = 16e-9
set tfirstv = 24e-9
set tavgv = 8e-9
set edgev = 75e-12
let nphase = $nphasev
let tstart = vector(2*nphase + 1)
let tstart[0] = $toffv
let j = 1
while j <= 2*nphase
  if j <= nphase
    let tstart[j] = tstart[j - 1] + $t75v
  else
    if j = nphase + 1
      let tstart[j] = tstart[j - 1] + $tfirstv
    else
      let tstart[j] = tstart[j - 1] + $t25v
    end
  end
  let j = j + 1
end
let j = 0
while j < 2*nphase
  let tstop = tstart[j]
  stop when time = $&tstop
  let j = j + 1
end
let tend = tstart[2*nphase]
set tendv = $&tend
tran 50p $&tend

* ring period from the data-off part, then again once the data runs
* The detector's activity moves the ring by about 0.5 %, which would drift the phase by 0.1 UI a segment.
meas tran tr1 when v(s1p)=v(s1n) rise=2
meas tran tr2 when v(s1p)=v(s1n) rise=6
let period = (tr2 - tr1)/4
let ui = period/4
set uiv = $&ui

let nphase = $nphasev
let edge = $edgev
let per = 16*ui
let tstart = vector(2*nphase + 1)
let tstart[0] = $toffv
let j = 1
while j <= 2*nphase
  if j <= nphase
    let tstart[j] = tstart[j - 1] + $t75v
  else
    if j = nphase + 1
      let tstart[j] = tstart[j - 1] + $tfirstv
    else
      let tstart[j] = tstart[j - 1] + $t25v
    end
  end
  let j = j + 1
end
let v75 = vector(nphase)
let phase = vector(2*nphase)
let k0 = 0
let j = 0
while j < 2*nphase
  if j < nphase
    let phase[j] = j/nphase
    let a25 = 0
    let a75 = 1
  else
    if j = nphase
      let vdiff = v(pdp) - v(pdn)
      let m = 0
      while m < nphase
        let t2 = tstart[m + 1]
        let t1 = t2 - $tavgv
        meas tran vseg avg vdiff from=$&t1 to=$&t2
        let v75[m] = vseg
        let m = m + 1
      end
      let drop = 0
      let m = 0
      while m < nphase
        let step = v75[(m + 1) % nphase] - v75[m]
        if step < drop
          let drop = step
          let k0 = (m + 1) % nphase
        end
        let m = m + 1
      end
    end
    let phase[j] = ((k0 + j - nphase) % nphase)/nphase
    let a25 = 1
    let a75 = 0
  end
  if j = 1
    let t1 = tstart[1] - $tavgv
    meas tran tr3 when v(s1p)=v(s1n) rise=1 from=$&t1
    meas tran tr4 when v(s1p)=v(s1n) rise=3 from=$&t1
    let ui = (tr4 - tr3)/8
    let per = 16*ui
    set uiv = $&ui
  end
  let shift = phase[j]*ui
  let pw1 = ui - edge
  let pw2 = 2*ui - edge
  let pw5 = 5*ui - edge
  let td = shift
  alter vq1 pulse = [ 0 $&a25 $&td $&edge $&edge $&pw5 $&per ]
  let td = shift + 10*ui
  alter vq2 pulse = [ 0 $&a25 $&td $&edge $&edge $&pw5 $&per ]
  let td = shift
  alter vr1 pulse = [ 0 $&a75 $&td $&edge $&edge $&pw1 $&per ]
  let td = shift + 2*ui
  alter vr2 pulse = [ 0 $&a75 $&td $&edge $&edge $&pw2 $&per ]
  let td = shift + 5*ui
  alter vr3 pulse = [ 0 $&a75 $&td $&edge $&edge $&pw2 $&per ]
  let td = shift + 8*ui
  alter vr4 pulse = [ 0 $&a75 $&td $&edge $&edge $&pw2 $&per ]
  let td = shift + 11*ui
  alter vr5 pulse = [ 0 $&a75 $&td $&edge $&edge $&pw2 $&per ]
  let td = shift + 14*ui
  alter vr6 pulse = [ 0 $&a75 $&td $&edge $&edge $&pw1 $&per ]
  resume
  let j = j + 1
end

* segment averages and the detector's current, into their own plot
set tranplot = $curplot
setplot new
set segplot = $curplot
let segment = vector(2*$nphasev)
let phase_ui = vector(2*$nphasev)
let density = vector(2*$nphasev)
let t_end = vector(2*$nphasev)
let vpd = vector(2*$nphasev)
let ui_s = vector(2*$nphasev)*0 + $uiv
setplot $tranplot
let vdiff = v(pdp) - v(pdn)
let j = 0
while j < 2*nphase
  let t2 = tstart[j + 1]
  let t1 = t2 - $tavgv
  let vseg = 1e9
  meas tran vseg avg vdiff from=$&t1 to=$&t2
  let {$segplot}.phase_ui[j] = phase[j]
  let {$segplot}.density[j] = 0.75 - 0.5*(j >= nphase)
  let {$segplot}.t_end[j] = t2
  let {$segplot}.vpd[j] = vseg
  let j = j + 1
end
let fring = 1e-6/(4*$uiv)
echo ring_mhz = $&fring
let ipd = 0
let t1 = tstart[0]
meas tran ipd avg i(vddp) from=$&t1 to=$&tend
let pd_ma = -1e3*ipd
echo current_ma = $&pd_ma

wrdata pd_wave.txt v(pdp,pdn) v(xpd.pulse_b) v(xpd.g0) v(xpd.win0_b) v(xpd.win1_b) v(xpd.win2_b) v(xpd.win3_b) v(xpd.f1p,xpd.f1n) v(xpd.f3p,xpd.f3n) v(dp,dn)
setplot $segplot
wrdata pd_curve.txt phase_ui density vpd ui_s t_end
.endc

* pdoffset: detector output at its stable zero, trough and peak on the transistor ring, and the gm's input offset

* Data phases (UI after a ring boundary) from this bench's nominal curve at each corner, and the ring's
* band and vctrl for 500 MHz from the ring characterisation, keyed by the supply: tt band 6, ss band 3,
* ff band 14. The curve came from a copy of this deck at the loop fields below that steps the data phase
* over one UI in 0.05 UI steps, four pattern periods a step. The zero is interpolated between the two
* steps around it. The tt phases were taken again on the detector with no fixed C_S and 160 uA tap
* followers (cells of commit 799385c), nominal and at mismatch seeds 2 and 9; the ss and ff phases are
* from the old decode (cells of commit 7754d18) and no row runs this bench there. At tt mismatch moves
* the curve by about 0.08 UI either way (rising zero at 0.229 and 0.377 UI against 0.309 UI nominal),
* and the steep fall after the peak starts between 0.70 and 0.85 UI. The trough and peak sit where the
* steepest of the three curves is least steep (-84, -49 and -69 mV at 0.10 UI; +126, +135 and +106 mV
* at 0.65 UI), because a window average there moves least with the pattern's residual phase error.
.param trough_ui = {vdd < 1.75 ? 0.76 : (vdd > 1.85 ? 0.59 : 0.10)}
.param zero_ui = {vdd < 1.75 ? 0.874 : (vdd > 1.85 ? 0.911 : 0.309)}
.param peak_ui = {vdd < 1.75 ? 0.30 : (vdd > 1.85 ? 0.13 : 0.65)}
.param ring_vctrl = {vdd < 1.75 ? 0.807 : (vdd > 1.85 ? 0.961 : 0.844)}
.param band0 = {vdd < 1.75 ? vdd : 0}
.param band2 = {vdd < 1.75 ? 0 : vdd}
.param band3 = {vdd > 1.85 ? vdd : 0}
* the detector's output common mode from the same nominal runs
.param gm_cm = {vdd < 1.75 ? 0.30 : (vdd > 1.85 ? 0.63 : 0.45)}
.csparam trough_ui = {trough_ui}
.csparam zero_ui = {zero_ui}
.csparam peak_ui = {peak_ui}
.csparam gm_cm = {gm_cm}

* supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 bias
Cwvbn vbn 0 70f

* controls as register outputs through 1 kohm: band, delay code 32, and the loop fields that rx_logic
* sets at tt, the corner the row runs at (R_D field 3, C_S field 0, gm field 1 from the band table)
Vb0 b0s 0 {band0}
Vb1 b1s 0 {vdd}
Vb2 b2s 0 {band2}
Vb3 b3s 0 {band3}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rc0 low c0 1k
Rc1 low c1 1k
Rc2 low c2 1k
Rc3 low c3 1k
Rc4 low c4 1k
Rc5 high c5 1k
Rrd0 high rd0 1k
Rrd1 high rd1 1k
Rcs0 low cs0 1k
Rcs1 low cs1 1k
Rg0 high g0 1k
Rg1 low g1 1k

* equaliser output into the limiter: 300 ohm loads, 0.3 V under the supply, 600 mVppd
* An 8-bit pattern 1 0 0 1 1 1 0 0 puts one edge on each path every pattern period, two rising and
* two falling, with runs of 1, 2 and 3 bits. The control section sets its period and phase.
Vone bone 0 0
Vthree bits bone 0
Vlevp levp 0 {vdd - 0.45}
Vlevn levn 0 {vdd - 0.15}
Esp srcp levp bits 0 0.3
Esn srcn levn bits 0 -0.3
Rsp srcp eqp 300
Rsn srcn eqn 300
Cweqp eqp 0 7f
Cweqn eqn 0 7f
xlim eqp eqn dp dn vbn vdd 0 lim
Cwdp dp 0 29f
Cwdn dn 0 29f
* four samplers' inputs
Csap dp 0 48f
Csan dn 0 48f

* delay line, detector and the transconductor on its output
xdly dp dn c0 c1 c2 c3 c4 c5 dlp dln vbn vdd 0 dly
Cwdlp dlp 0 9f
Cwdln dln 0 9f
xpd dlp dln s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1 pdp pdn vbn vdd 0 pd
Cwpdp pdp 0 11f
Cwpdn pdn 0 11f
Vfilt vfilt 0 {ring_vctrl}
xgmlf pdp pdn high low low low g0 g1 vfilt vbn vdd 0 gmlf

* ring held at its control voltage through the filter's resistor
Vctl vset 0 {ring_vctrl}
Rctl vset vctrl 10k
Cctl vctrl 0 0.1p
Cwvctrl vctrl 0 22f
xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring
* ring nodes start from its settled tt waveform at S1's peak, which shortens the start-up
.ic v(s1p)=1.7 v(s1n)=0.76 v(s2p)=1.54 v(s2n)=0.74 v(s3p)=1.31 v(s3n)=0.9 v(s4p)=1.03 v(s4n)=1.37
Cws1p s1p 0 14f
Cws1n s1n 0 14f
Cws2p s2p 0 14f
Cws2n s2n 0 14f
Cws3p s3p 0 14f
Cws3n s3n 0 14f
Cws4p s4p 0 14f
Cws4n s4n 0 14f

* clock buffers, loaded with a sampler clock (odd) or two retiming flops (even) and 80 um of wire
xck0 s1p s1n ck0 ck4 vbn vdd 0 ckbuf
xck1 s2p s2n ck1 ck5 vbn vdd 0 ckbuf
xck2 s3p s3n ck2 ck6 vbn vdd 0 ckbuf
xck3 s4p s4n ck3 ck7 vbn vdd 0 ckbuf
Cwck0 ck0 0 27f
Cwck1 ck1 0 36f
Cwck2 ck2 0 27f
Cwck3 ck3 0 36f
Cwck4 ck4 0 27f
Cwck5 ck5 0 36f
Cwck6 ck6 0 27f
Cwck7 ck7 0 36f

* gm copy, output held at the lock level, input stepped about the detector's common mode
Vgmcm gmcm 0 {gm_cm}
Vgmd gmd 0 0
Egmp gmp gmcm gmd 0 0.5
Egmn gmn gmcm gmd 0 -0.5
Vgmout gmout 0 {ring_vctrl}
xgmcopy gmp gmn high low low low g0 g1 gmout vbn vdd 0 gmlf

.control
set num_threads=1
* KLU fails every gmin and source step of the transient operating point with the ring's initial
* conditions under some mismatch samples and then hangs in its pseudo-transient; Sparse 1.3 solves it
* at once and runs the transient no slower.
option sparse
set wr_vecnames
set wr_singlescale

* schedule: the ring starts with the data at the trough, then three segments (trough, zero, peak),
* each a whole number of pattern periods with the pattern re-aimed at every one. The post script
* averages each segment's last six periods in three windows of two, and these begin two periods or
* more after the segment's change of phase, once the detector has settled. At the 10 ps step below,
* successive period averages at a held phase move by 0.25 mV or less, the tail of that settling, so
* the settling and not the ripple sets how long a segment runs. The trough has one period more,
* because the ring's first period, on which the first aim rests, runs up to 0.4 % off its settled
* period under mismatch.
let trough_periods = 9
let zero_periods = 8
let peak_periods = 8
let nwindow = 1 + trough_periods + zero_periods + peak_periods
let aim = vector(nwindow)*0 + trough_ui
let part = vector(nwindow)*0
let k = 1 + trough_periods
while k < nwindow
  let aim[k] = zero_ui
  let part[k] = 1
  if k >= 1 + trough_periods + zero_periods
    let aim[k] = peak_ui
    let part[k] = 2
  end
  let k = k + 1
end

* Windows end at a pattern position (UI after the pattern's first edge) a UI or more from every
* edge, and each segment's first window runs on to the next such position. The pattern is re-aimed
* at each stop, and a shift of up to half a UI then moves no edge across it, so no runt reaches the
* limiter.
let position = vector(nwindow)*0 + 2
let position[0] = 7
let position[1] = 7
let k = 1 + trough_periods
while k < nwindow
  let position[k] = 4.5
  if k >= 1 + trough_periods + zero_periods
    let position[k] = 7
  end
  let k = k + 1
end
let tend = vector(nwindow)*0
let uiend = vector(nwindow)*0

* first guess: a 500 MHz ring and no delay to the limiter's output, first stop after S1's second rise
let edge = 75e-12
let ui = 500e-12
let per = 8*ui
let td = 0
let tnext = edge/2 + position[0]*ui
let pw1 = ui - edge
let pw3 = 3*ui - edge
alter vone pulse = [ 0 1 $&td $&edge $&edge $&pw1 $&per ]
let td3 = td + 3*ui
alter vthree pulse = [ 0 1 $&td3 $&edge $&edge $&pw3 $&per ]
stop when time = $&tnext
save v(dp) v(dn) v(s1p) v(s1n) v(pdp) v(pdn) vgmout#branch
* The transient is left at its last stop, near 107 ns. Steps stay at 10 ps or less, because at 50 ps
* the integration error on the samplers' edges scattered the period averages at a held phase by up to
* 1.7 mV rms and moved them by up to 13 mV at the zero.
tran 20p 150n 0 10p

* at each stop: the ring's UI from its last period and its latest boundary, the phase of the
* window's four data crossings carried on to the stop at their drift, then the next window's pattern
* at its target phase on the ring's own period
let k = 0
while k < nwindow
  let now = time[length(time) - 1]
  let t1 = now - 4.4e-9
  let ring_rise_before = -1
  let ring_rise = -1
  meas tran ring_rise when v(s1p)=v(s1n) rise=LAST from=$&t1
  let t1 = ring_rise - 1e-9
  meas tran ring_rise_before when v(s1p)=v(s1n) rise=LAST to=$&t1
  if ring_rise_before < 0 | ring_rise < 0 | ring_rise - ring_rise_before > 3e-9
    echo "pdoffset: no two ring crossings in the last ring periods before $&now s"
    quit 1
  end
  let ui = (ring_rise - ring_rise_before)/4
  let tend[k] = now
  let uiend[k] = ui
  if k = nwindow - 1
    break
  end
  let t1 = now - 8.5*ui
  if k > 0
    if tend[k - 1] > t1
      let t1 = tend[k - 1]
    end
  end
  let times = vector(4)
  let phases = vector(4)
  let m = 0
  while m < 4
    let count = m + 1
    let data_crossing = -1
    meas tran data_crossing when v(dp)=v(dn) cross=$&count from=$&t1
    if data_crossing < 0 | data_crossing > now
      echo "pdoffset: fewer than four data crossings before $&now s"
      quit 1
    end
    let times[m] = data_crossing
    let x = (data_crossing - ring_rise)/ui
    let phases[m] = x - floor(x)
    let m = m + 1
  end
  let x = phases - phases[0] + 0.5
  let phases = phases[0] + x - floor(x) - 0.5
  let drift = (phases[3] - phases[0])/(times[3] - times[0])
  let measured = mean(phases) + drift*(now - mean(times))
  let x = aim[k + 1] - measured + 0.5
  let shift = x - floor(x) - 0.5
  let per = 8*ui
  let first = now - (position[k] - shift)*ui
  let td = first - edge/2
  let pw1 = ui - edge
  let pw3 = 3*ui - edge
  alter vone pulse = [ 0 1 $&td $&edge $&edge $&pw1 $&per ]
  let td3 = td + 3*ui
  alter vthree pulse = [ 0 1 $&td3 $&edge $&edge $&pw3 $&per ]
  let tnext = first + position[k + 1]*ui + per
  if tnext < now + per - ui
    let tnext = tnext + per
  end
  stop when time = $&tnext
  resume
  let k = k + 1
end

* waveforms and the schedule, each in its own file
let dd = v(dp) - v(dn)
let s1 = v(s1p) - v(s1n)
let vpd = v(pdp) - v(pdn)
let vcm = 0.5*(v(pdp) + v(pdn))
wrdata pdoffset_wave.txt dd s1 vpd vcm
let t1 = tend[0]
let t2 = tend[nwindow - 1]
meas tran pd_cm_v avg vcm from=$&t1 to=$&t2
let fring = 1e-6/(4*mean(uiend))
echo "ring_mhz = $&fring"
set tranplot = $curplot
setplot new
set scheduleplot = $curplot
let window = vector(nwindow)
let window_end_s = vector(nwindow)
let ui_s = vector(nwindow)
let segment = vector(nwindow)
let target_ui = vector(nwindow)
setplot $tranplot
let k = 0
while k < nwindow
  let {$scheduleplot}.window_end_s[k] = tend[k]
  let {$scheduleplot}.ui_s[k] = uiend[k]
  let {$scheduleplot}.segment[k] = part[k]
  let {$scheduleplot}.target_ui[k] = aim[k]
  let k = k + 1
end
setplot $scheduleplot
wrdata pdoffset_schedule.txt window_end_s ui_s segment target_ui

* gm copy: output current at zero input from the transient's operating point, then at 20 mV
* The stops refer to time, so they go before the operating point.
setplot $tranplot
let gm_zero = i(vgmout)[0]
setplot new
set gmplot = $curplot
let point = vector(2)
let gm_input_v = vector(2)
let gm_current_a = vector(2)
let gm_cm_v = vector(2)
let pd_cm_v = vector(2)
let gm_input_v[0] = 0
let gm_input_v[1] = 0.02
let gm_current_a[0] = {$tranplot}.gm_zero
let gm_cm_v[0] = gm_cm
let gm_cm_v[1] = gm_cm
let pd_cm_v[0] = {$tranplot}.pd_cm_v
let pd_cm_v[1] = {$tranplot}.pd_cm_v
setplot $tranplot
delete all
alter vgmd dc = 0.02
op
let {$gmplot}.gm_current_a[1] = i(vgmout)
setplot $gmplot
wrdata pdoffset_gm.txt gm_input_v gm_current_a gm_cm_v pd_cm_v
.endc
.end

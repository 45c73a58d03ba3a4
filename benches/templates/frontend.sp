* frontend: pads to limiter, PRBS7 through the bench channel with the aggressor switching
Vterm vddt 0 {vdd}
Vctle vddc 0 {vdd}
Vlim vddl 0 {vdd}
Vref vddr 0 {vdd}
Vrest vdds 0 {vdd}
Iref vddr iref dc 50u

* far-end driver, channel and the aggressor on the receive board
* The coupling capacitors sit at the pads here: the channel's loss networks carry
* a resistive shunt to ground, which would pull the pads' common mode down.
Xtx vtxp vtxn frontend_victim
Xagg atxp atxn frontend_aggressor
Xchan vtxp vtxn rxp rxn atxp atxn chan_link_dc
Cacp rxp padp 100n
Cacn rxn padn 100n
.include $ROOT/channel/channel.sp

Xterm padp padn vddt 0 term
Xbias iref vbn vddr 0 bias
Xctle padp padn eqp eqn vbn vddc 0 ctle
Xlim eqp eqn dp dn vbn vddl 0 lim

* ctle to lim wire, lim to four samplers and the delay line
Cweqp eqp 0 7f
Cweqn eqn 0 7f
Cwdp dp 0 29f
Cwdn dn 0 29f

* samplers on four 500 MHz phases, each from a 100 ohm clock driver
Vck1 ck1s 0 pulse(0 {vdd} 250p 50p 50p 950p 2n)
Vck3 ck3s 0 pulse(0 {vdd} 750p 50p 50p 950p 2n)
Vck5 ck5s 0 pulse(0 {vdd} 1250p 50p 50p 950p 2n)
Vck7 ck7s 0 pulse(0 {vdd} 1750p 50p 50p 950p 2n)
Rck1 ck1s ck1 100
Rck3 ck3s ck3 100
Rck5 ck5s ck5 100
Rck7 ck7s ck7 100
Cwck1 ck1 0 17f
Cwck3 ck3 0 17f
Cwck5 ck5 0 17f
Cwck7 ck7 0 17f
Xsa0 dp dn ck1 d0 d0b vdds 0 sa
Xsa1 dp dn ck3 d1 d1b vdds 0 sa
Xsa2 dp dn ck5 d2 d2b vdds 0 sa
Xsa3 dp dn ck7 d3 d3b vdds 0 sa
Cd0 d0 0 9f
Cd1 d1 0 9f
Cd2 d2 0 9f
Cd3 d3 0 9f
Cd0b d0b 0 3f
Cd1b d1b 0 3f
Cd2b d2b 0 3f
Cd3b d3b 0 3f

* delay line at code 0, its output on an estimate of the detector input
Xdly dp dn 0 0 0 0 0 0 dlp dln vbn vdds 0 dly
Cdlp dlp 0 19f
Cdln dln 0 19f

* floating AC test current at the pads, zero in the transient
Itest padn padp dc 0 ac 1

* a second limiter, driven hard from the bench, for its saturated swing
Vlimsw vddw 0 {vdd}
Vcm cm 0 1.5
Vswp swp cm dc 0
Rswp swp sp2 100
Rswn cm sn2 100
Xlimsw sp2 sn2 sdp sdn vbn vddw 0 lim
Csdp sdp 0 79f
Csdn sdn 0 79f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let eq_vcm = (v(eqp)+v(eqn))/2
let lim_vcm = (v(dp)+v(dn))/2
let term_ma = -i(vterm)*1e3
let ctle_ma = -i(vctle)*1e3
let lim_ma = -i(vlim)*1e3
let bias_ma = -i(vref)*1e3
echo "pad_vcm_v = $&v(padp)"
echo "ctle_vcm_v = $&eq_vcm"
echo "lim_vcm_v = $&lim_vcm"
echo "vbn_v = $&v(vbn)"
echo "term_ma = $&term_ma"
echo "bias_ma = $&bias_ma"
echo "ctle_ma = $&ctle_ma"
echo "lim_ma = $&lim_ma"

* gains from the pads
ac dec 100 1e7 2e10
let ctle = db((v(eqp)-v(eqn))/(v(padp)-v(padn)))
let lim = db((v(dp)-v(dn))/(v(eqp)-v(eqn)))
meas ac ctle_dc find ctle at=1e7
meas ac ctle_1g find ctle at=1e9
meas ac ctle_max max ctle
let ctle_top = ctle_max-0.01
meas ac ctle_fpk when ctle=ctle_top rise=1
let ctle_edge = ctle_max-3
meas ac ctle_bw when ctle=ctle_edge fall=last
meas ac lim_dc find lim at=1e7
let lim_edge = lim_dc-3
meas ac lim_bw when lim=lim_edge fall=1
let ctle_peak_db = ctle_1g-ctle_dc
let ctle_bw_ghz = ctle_bw/1e9
let ctle_fpk_ghz = ctle_fpk/1e9
let lim_bw_ghz = lim_bw/1e9
echo "ctle_dc_db = $&ctle_dc"
echo "ctle_peak_db = $&ctle_peak_db"
echo "ctle_fpk_ghz = $&ctle_fpk_ghz"
echo "ctle_bw_ghz = $&ctle_bw_ghz"
echo "lim_gain_db = $&lim_dc"
echo "lim_bw_ghz = $&lim_bw_ghz"

* limiter swing
dc vswp -0.4 0.4 0.02
let sw = v(sdp)-v(sdn)
let swing = (vecmax(sw)-vecmin(sw))*1e3
echo "lim_swing_mvppd = $&swing"

* PRBS7 eye, read by rxlane.frontend
tran 5p 151n 0 5p
let vd = v(dp)-v(dn)
let veq = v(eqp)-v(eqn)
wrdata lim.txt vd veq
.endc

@DRIVERS@
.end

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
.include ../../../channel/channel.sp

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

* bench drivers from channel/driver.py: victim prbs7(300) jitter seed 1, aggressor prbs15(300, seed=0x1234) jitter seed 2
* 300 bits at 500 ps, 800 mVppd into 100 ohm, 60 ps edges, 3 ps rms jitter, seed 1
.subckt frontend_victim outp outn
Vp ep 0 pwl(0.000p -0.0133333 963.537p -0.0133333 1038.537p -0.4 3960.889p -0.4 4035.889p 0.4 4464.243p 0.4
+ 4539.243p -0.4 6960.291p -0.4 7035.291p 0.4 7961.054p 0.4 8036.054p -0.4 9960.154p -0.4
+ 10035.154p 0.4 10461.728p 0.4 10536.728p -0.4 10962.524p -0.4 11037.524p 0.4 11461.673p 0.4
+ 11536.673p -0.4 12954.367p -0.4 13029.367p 0.4 14963.141p 0.4 15038.141p -0.4 15968.854p -0.4
+ 16043.854p 0.4 16459.164p 0.4 16534.164p -0.4 17964.440p -0.4 18039.440p 0.4 18464.489p 0.4
+ 18539.489p -0.4 18960.958p -0.4 19035.958p 0.4 19963.002p 0.4 20038.002p -0.4 20958.818p -0.4
+ 21033.818p 0.4 22459.666p 0.4 22534.666p -0.4 22962.205p -0.4 23037.205p 0.4 23462.786p 0.4
+ 23537.786p -0.4 23962.607p -0.4 24037.607p 0.4 24460.981p 0.4 24535.981p -0.4 25465.174p -0.4
+ 25540.174p 0.4 27965.137p 0.4 28040.137p -0.4 28459.285p -0.4 28534.285p 0.4 28965.243p 0.4
+ 29040.243p -0.4 30962.662p -0.4 31037.662p 0.4 32459.178p 0.4 32534.178p -0.4 33963.207p -0.4
+ 34038.207p 0.4 34464.779p 0.4 34539.779p -0.4 35463.263p -0.4 35538.263p 0.4 35966.174p 0.4
+ 36041.174p -0.4 36960.068p -0.4 37035.068p 0.4 37963.260p 0.4 38038.260p -0.4 38465.188p -0.4
+ 38540.188p 0.4 39458.055p 0.4 39533.055p -0.4 39962.170p -0.4 40037.170p 0.4 40461.163p 0.4
+ 40536.163p -0.4 40964.826p -0.4 41039.826p 0.4 41957.607p 0.4 42032.607p -0.4 42458.915p -0.4
+ 42533.915p 0.4 44462.497p 0.4 44537.497p -0.4 44963.837p -0.4 45038.837p 0.4 45965.129p 0.4
+ 46040.129p -0.4 47461.723p -0.4 47536.723p 0.4 48455.747p 0.4 48530.747p -0.4 48962.084p -0.4
+ 49037.084p 0.4 49462.599p 0.4 49537.599p -0.4 50463.498p -0.4 50538.498p 0.4 50960.546p 0.4
+ 51035.546p -0.4 51465.087p -0.4 51540.087p 0.4 52966.157p 0.4 53041.157p -0.4 53463.649p -0.4
+ 53538.649p 0.4 54967.760p 0.4 55042.760p -0.4 55960.434p -0.4 56035.434p 0.4 56961.926p 0.4
+ 57036.926p -0.4 57962.602p -0.4 58037.602p 0.4 58462.541p 0.4 58537.541p -0.4 58960.356p -0.4
+ 59035.356p 0.4 59463.909p 0.4 59538.909p -0.4 59959.398p -0.4 60034.398p 0.4 60464.498p 0.4
+ 60539.498p -0.4 60967.072p -0.4 61042.072p 0.4 64464.267p 0.4 64539.267p -0.4 67463.334p -0.4
+ 67538.334p 0.4 67961.970p 0.4 68036.970p -0.4 70459.128p -0.4 70534.128p 0.4 71466.871p 0.4
+ 71541.871p -0.4 73461.237p -0.4 73536.237p 0.4 73961.814p 0.4 74036.814p -0.4 74463.775p -0.4
+ 74538.775p 0.4 74963.347p 0.4 75038.347p -0.4 76460.729p -0.4 76535.729p 0.4 78467.382p 0.4
+ 78542.382p -0.4 79462.980p -0.4 79537.980p 0.4 79956.087p 0.4 80031.087p -0.4 81461.790p -0.4
+ 81536.790p 0.4 81960.612p 0.4 82035.612p -0.4 82463.195p -0.4 82538.195p 0.4 83464.491p 0.4
+ 83539.491p -0.4 84463.128p -0.4 84538.128p 0.4 85962.283p 0.4 86037.283p -0.4 86462.826p -0.4
+ 86537.826p 0.4 86962.410p 0.4 87037.410p -0.4 87463.022p -0.4 87538.022p 0.4 87957.487p 0.4
+ 88032.487p -0.4 88960.776p -0.4 89035.776p 0.4 91462.983p 0.4 91537.983p -0.4 91959.703p -0.4
+ 92034.703p 0.4 92471.115p 0.4 92546.115p -0.4 94462.761p -0.4 94537.761p 0.4 95961.123p 0.4
+ 96036.123p -0.4 97454.366p -0.4 97529.366p 0.4 97962.625p 0.4 98037.625p -0.4 98965.829p -0.4
+ 99040.829p 0.4 99463.004p 0.4 99538.004p -0.4 100459.305p -0.4 100534.305p 0.4 101468.560p 0.4
+ 101543.560p -0.4 101959.306p -0.4 102034.306p 0.4 102960.480p 0.4 103035.480p -0.4 103462.429p -0.4
+ 103537.429p 0.4 103958.703p 0.4 104033.703p -0.4 104468.101p -0.4 104543.101p 0.4 105461.612p 0.4
+ 105536.612p -0.4 105964.004p -0.4 106039.004p 0.4 107962.100p 0.4 108037.100p -0.4 108458.988p -0.4
+ 108533.988p 0.4 109461.879p 0.4 109536.879p -0.4 110961.621p -0.4 111036.621p 0.4 111961.530p 0.4
+ 112036.530p -0.4 112462.090p -0.4 112537.090p 0.4 112960.506p 0.4 113035.506p -0.4 113958.707p -0.4
+ 114033.707p 0.4 114464.056p 0.4 114539.056p -0.4 114959.072p -0.4 115034.072p 0.4 116463.708p 0.4
+ 116538.708p -0.4 116961.300p -0.4 117036.300p 0.4 118463.279p 0.4 118538.279p -0.4 119464.811p -0.4
+ 119539.811p 0.4 120459.121p 0.4 120534.121p -0.4 121461.965p -0.4 121536.965p 0.4 121963.108p 0.4
+ 122038.108p -0.4 122457.683p -0.4 122532.683p 0.4 122967.937p 0.4 123042.937p -0.4 123460.692p -0.4
+ 123535.692p 0.4 123957.881p 0.4 124032.881p -0.4 124464.357p -0.4 124539.357p 0.4 127964.536p 0.4
+ 128039.536p -0.4 130959.912p -0.4 131034.912p 0.4 131464.359p 0.4 131539.359p -0.4 133962.584p -0.4
+ 134037.584p 0.4 134965.196p 0.4 135040.196p -0.4 136955.127p -0.4 137030.127p 0.4 137471.800p 0.4
+ 137546.800p -0.4 137960.404p -0.4 138035.404p 0.4 138460.310p 0.4 138535.310p -0.4 139957.162p -0.4
+ 140032.162p 0.4 141961.655p 0.4 142036.655p -0.4 142959.774p -0.4 143034.774p 0.4 143463.815p 0.4
+ 143538.815p -0.4 144958.324p -0.4 145033.324p 0.4 145461.823p 0.4 145536.823p -0.4 145959.874p -0.4
+ 146034.874p 0.4 146962.932p 0.4 147037.932p -0.4 147962.904p -0.4 148037.904p 0.4 149464.504p 0.4
+ 149539.504p -0.4 149967.854p -0.4 150042.854p 0.4 150461.571p 0.4 150536.571p -0.4)
Vn en 0 pwl(0.000p 0.0133333 963.537p 0.0133333 1038.537p 0.4 3960.889p 0.4 4035.889p -0.4 4464.243p -0.4
+ 4539.243p 0.4 6960.291p 0.4 7035.291p -0.4 7961.054p -0.4 8036.054p 0.4 9960.154p 0.4
+ 10035.154p -0.4 10461.728p -0.4 10536.728p 0.4 10962.524p 0.4 11037.524p -0.4 11461.673p -0.4
+ 11536.673p 0.4 12954.367p 0.4 13029.367p -0.4 14963.141p -0.4 15038.141p 0.4 15968.854p 0.4
+ 16043.854p -0.4 16459.164p -0.4 16534.164p 0.4 17964.440p 0.4 18039.440p -0.4 18464.489p -0.4
+ 18539.489p 0.4 18960.958p 0.4 19035.958p -0.4 19963.002p -0.4 20038.002p 0.4 20958.818p 0.4
+ 21033.818p -0.4 22459.666p -0.4 22534.666p 0.4 22962.205p 0.4 23037.205p -0.4 23462.786p -0.4
+ 23537.786p 0.4 23962.607p 0.4 24037.607p -0.4 24460.981p -0.4 24535.981p 0.4 25465.174p 0.4
+ 25540.174p -0.4 27965.137p -0.4 28040.137p 0.4 28459.285p 0.4 28534.285p -0.4 28965.243p -0.4
+ 29040.243p 0.4 30962.662p 0.4 31037.662p -0.4 32459.178p -0.4 32534.178p 0.4 33963.207p 0.4
+ 34038.207p -0.4 34464.779p -0.4 34539.779p 0.4 35463.263p 0.4 35538.263p -0.4 35966.174p -0.4
+ 36041.174p 0.4 36960.068p 0.4 37035.068p -0.4 37963.260p -0.4 38038.260p 0.4 38465.188p 0.4
+ 38540.188p -0.4 39458.055p -0.4 39533.055p 0.4 39962.170p 0.4 40037.170p -0.4 40461.163p -0.4
+ 40536.163p 0.4 40964.826p 0.4 41039.826p -0.4 41957.607p -0.4 42032.607p 0.4 42458.915p 0.4
+ 42533.915p -0.4 44462.497p -0.4 44537.497p 0.4 44963.837p 0.4 45038.837p -0.4 45965.129p -0.4
+ 46040.129p 0.4 47461.723p 0.4 47536.723p -0.4 48455.747p -0.4 48530.747p 0.4 48962.084p 0.4
+ 49037.084p -0.4 49462.599p -0.4 49537.599p 0.4 50463.498p 0.4 50538.498p -0.4 50960.546p -0.4
+ 51035.546p 0.4 51465.087p 0.4 51540.087p -0.4 52966.157p -0.4 53041.157p 0.4 53463.649p 0.4
+ 53538.649p -0.4 54967.760p -0.4 55042.760p 0.4 55960.434p 0.4 56035.434p -0.4 56961.926p -0.4
+ 57036.926p 0.4 57962.602p 0.4 58037.602p -0.4 58462.541p -0.4 58537.541p 0.4 58960.356p 0.4
+ 59035.356p -0.4 59463.909p -0.4 59538.909p 0.4 59959.398p 0.4 60034.398p -0.4 60464.498p -0.4
+ 60539.498p 0.4 60967.072p 0.4 61042.072p -0.4 64464.267p -0.4 64539.267p 0.4 67463.334p 0.4
+ 67538.334p -0.4 67961.970p -0.4 68036.970p 0.4 70459.128p 0.4 70534.128p -0.4 71466.871p -0.4
+ 71541.871p 0.4 73461.237p 0.4 73536.237p -0.4 73961.814p -0.4 74036.814p 0.4 74463.775p 0.4
+ 74538.775p -0.4 74963.347p -0.4 75038.347p 0.4 76460.729p 0.4 76535.729p -0.4 78467.382p -0.4
+ 78542.382p 0.4 79462.980p 0.4 79537.980p -0.4 79956.087p -0.4 80031.087p 0.4 81461.790p 0.4
+ 81536.790p -0.4 81960.612p -0.4 82035.612p 0.4 82463.195p 0.4 82538.195p -0.4 83464.491p -0.4
+ 83539.491p 0.4 84463.128p 0.4 84538.128p -0.4 85962.283p -0.4 86037.283p 0.4 86462.826p 0.4
+ 86537.826p -0.4 86962.410p -0.4 87037.410p 0.4 87463.022p 0.4 87538.022p -0.4 87957.487p -0.4
+ 88032.487p 0.4 88960.776p 0.4 89035.776p -0.4 91462.983p -0.4 91537.983p 0.4 91959.703p 0.4
+ 92034.703p -0.4 92471.115p -0.4 92546.115p 0.4 94462.761p 0.4 94537.761p -0.4 95961.123p -0.4
+ 96036.123p 0.4 97454.366p 0.4 97529.366p -0.4 97962.625p -0.4 98037.625p 0.4 98965.829p 0.4
+ 99040.829p -0.4 99463.004p -0.4 99538.004p 0.4 100459.305p 0.4 100534.305p -0.4 101468.560p -0.4
+ 101543.560p 0.4 101959.306p 0.4 102034.306p -0.4 102960.480p -0.4 103035.480p 0.4 103462.429p 0.4
+ 103537.429p -0.4 103958.703p -0.4 104033.703p 0.4 104468.101p 0.4 104543.101p -0.4 105461.612p -0.4
+ 105536.612p 0.4 105964.004p 0.4 106039.004p -0.4 107962.100p -0.4 108037.100p 0.4 108458.988p 0.4
+ 108533.988p -0.4 109461.879p -0.4 109536.879p 0.4 110961.621p 0.4 111036.621p -0.4 111961.530p -0.4
+ 112036.530p 0.4 112462.090p 0.4 112537.090p -0.4 112960.506p -0.4 113035.506p 0.4 113958.707p 0.4
+ 114033.707p -0.4 114464.056p -0.4 114539.056p 0.4 114959.072p 0.4 115034.072p -0.4 116463.708p -0.4
+ 116538.708p 0.4 116961.300p 0.4 117036.300p -0.4 118463.279p -0.4 118538.279p 0.4 119464.811p 0.4
+ 119539.811p -0.4 120459.121p -0.4 120534.121p 0.4 121461.965p 0.4 121536.965p -0.4 121963.108p -0.4
+ 122038.108p 0.4 122457.683p 0.4 122532.683p -0.4 122967.937p -0.4 123042.937p 0.4 123460.692p 0.4
+ 123535.692p -0.4 123957.881p -0.4 124032.881p 0.4 124464.357p 0.4 124539.357p -0.4 127964.536p -0.4
+ 128039.536p 0.4 130959.912p 0.4 131034.912p -0.4 131464.359p -0.4 131539.359p 0.4 133962.584p 0.4
+ 134037.584p -0.4 134965.196p -0.4 135040.196p 0.4 136955.127p 0.4 137030.127p -0.4 137471.800p -0.4
+ 137546.800p 0.4 137960.404p 0.4 138035.404p -0.4 138460.310p -0.4 138535.310p 0.4 139957.162p 0.4
+ 140032.162p -0.4 141961.655p -0.4 142036.655p 0.4 142959.774p 0.4 143034.774p -0.4 143463.815p -0.4
+ 143538.815p 0.4 144958.324p 0.4 145033.324p -0.4 145461.823p -0.4 145536.823p 0.4 145959.874p 0.4
+ 146034.874p -0.4 146962.932p -0.4 147037.932p 0.4 147962.904p 0.4 148037.904p -0.4 149464.504p -0.4
+ 149539.504p 0.4 149967.854p 0.4 150042.854p -0.4 150461.571p -0.4 150536.571p 0.4)
Rp ep outp 50
Rn en outn 50
Cpadp outp 0 2e-13
Cpadn outn 0 2e-13
.ends

* 300 bits at 500 ps, 800 mVppd into 100 ohm, 60 ps edges, 3 ps rms jitter, seed 2
.subckt frontend_aggressor outp outn
Vp ep 0 pwl(0.000p 0.016 963.067p 0.016 1038.067p -0.4 1460.932p -0.4 1535.932p 0.4 2455.176p 0.4
+ 2530.176p -0.4 2967.899p -0.4 3042.899p 0.4 3961.524p 0.4 4036.524p -0.4 4963.344p -0.4
+ 5038.344p 0.4 5460.839p 0.4 5535.839p -0.4 5965.433p -0.4 6040.433p 0.4 7460.124p 0.4
+ 7535.124p -0.4 8462.202p -0.4 8537.202p 0.4 8964.136p 0.4 9039.136p -0.4 9460.678p -0.4
+ 9535.678p 0.4 10459.823p 0.4 10534.823p -0.4 10965.024p -0.4 11040.024p 0.4 11463.064p 0.4
+ 11538.064p -0.4 11963.492p -0.4 12038.492p 0.4 13464.850p 0.4 13539.850p -0.4 14457.585p -0.4
+ 14532.585p 0.4 14957.312p 0.4 15032.312p -0.4 15457.986p -0.4 15532.986p 0.4 16965.735p 0.4
+ 17040.735p -0.4 17464.667p -0.4 17539.667p 0.4 19465.105p 0.4 19540.105p -0.4 20461.234p -0.4
+ 20536.234p 0.4 20963.229p 0.4 21038.229p -0.4 21467.904p -0.4 21542.904p 0.4 22960.810p 0.4
+ 23035.810p -0.4 23961.795p -0.4 24036.795p 0.4 24956.882p 0.4 25031.882p -0.4 26458.244p -0.4
+ 26533.244p 0.4 26962.961p 0.4 27037.961p -0.4 27466.147p -0.4 27541.147p 0.4 28969.625p 0.4
+ 29044.625p -0.4 29961.659p -0.4 30036.659p 0.4 30460.187p 0.4 30535.187p -0.4 30964.444p -0.4
+ 31039.444p 0.4 31461.910p 0.4 31536.910p -0.4 31961.964p -0.4 32036.964p 0.4 32462.184p 0.4
+ 32537.184p -0.4 33459.301p -0.4 33534.301p 0.4 34966.096p 0.4 35041.096p -0.4 35967.030p -0.4
+ 36042.030p 0.4 36462.473p 0.4 36537.473p -0.4 36960.274p -0.4 37035.274p 0.4 39963.563p 0.4
+ 40038.563p -0.4 40463.749p -0.4 40538.749p 0.4 40961.670p 0.4 41036.670p -0.4 41965.175p -0.4
+ 42040.175p 0.4 42462.186p 0.4 42537.186p -0.4 42960.223p -0.4 43035.223p 0.4 44463.070p 0.4
+ 44538.070p -0.4 46962.960p -0.4 47037.960p 0.4 48462.642p 0.4 48537.642p -0.4 48961.196p -0.4
+ 49036.196p 0.4 50460.037p 0.4 50535.037p -0.4 51461.711p -0.4 51536.711p 0.4 51963.703p 0.4
+ 52038.703p -0.4 53963.456p -0.4 54038.456p 0.4 54461.131p 0.4 54536.131p -0.4 55459.358p -0.4
+ 55534.358p 0.4 56459.635p 0.4 56534.635p -0.4 57456.595p -0.4 57531.595p 0.4 57965.198p 0.4
+ 58040.198p -0.4 58462.025p -0.4 58537.025p 0.4 59467.535p 0.4 59542.535p -0.4 60960.264p -0.4
+ 61035.264p 0.4 61962.008p 0.4 62037.008p -0.4 62464.674p -0.4 62539.674p 0.4 62964.894p 0.4
+ 63039.894p -0.4 63460.497p -0.4 63535.497p 0.4 63960.852p 0.4 64035.852p -0.4 64460.904p -0.4
+ 64535.904p 0.4 65962.223p 0.4 66037.223p -0.4 66464.573p -0.4 66539.573p 0.4 66966.461p 0.4
+ 67041.461p -0.4 67964.153p -0.4 68039.153p 0.4 68461.167p 0.4 68536.167p -0.4 68968.726p -0.4
+ 69043.726p 0.4 71961.348p 0.4 72036.348p -0.4 72957.815p -0.4 73032.815p 0.4 74467.667p 0.4
+ 74542.667p -0.4 74961.635p -0.4 75036.635p 0.4 76463.787p 0.4 76538.787p -0.4 78963.293p -0.4
+ 79038.293p 0.4 79464.743p 0.4 79539.743p -0.4 79964.458p -0.4 80039.458p 0.4 80462.238p 0.4
+ 80537.238p -0.4 81460.086p -0.4 81535.086p 0.4 82456.135p 0.4 82531.135p -0.4 83461.781p -0.4
+ 83536.781p 0.4 83961.746p 0.4 84036.746p -0.4 85959.496p -0.4 86034.496p 0.4 87965.630p 0.4
+ 88040.630p -0.4 88464.024p -0.4 88539.024p 0.4 88956.591p 0.4 89031.591p -0.4 89462.866p -0.4
+ 89537.866p 0.4 89958.706p 0.4 90033.706p -0.4 90465.909p -0.4 90540.909p 0.4 91459.189p 0.4
+ 91534.189p -0.4 92961.784p -0.4 93036.784p 0.4 93467.076p 0.4 93542.076p -0.4 94964.232p -0.4
+ 95039.232p 0.4 97964.198p 0.4 98039.198p -0.4 98468.376p -0.4 98543.376p 0.4 98963.115p 0.4
+ 99038.115p -0.4 99966.837p -0.4 100041.837p 0.4 100964.010p 0.4 101039.010p -0.4 101965.292p -0.4
+ 102040.292p 0.4 102459.952p 0.4 102534.952p -0.4 104961.552p -0.4 105036.552p 0.4 106462.701p 0.4
+ 106537.701p -0.4 106961.792p -0.4 107036.792p 0.4 107464.714p 0.4 107539.714p -0.4 107963.632p -0.4
+ 108038.632p 0.4 108463.341p 0.4 108538.341p -0.4 108959.546p -0.4 109034.546p 0.4 109966.589p 0.4
+ 110041.589p -0.4 111961.036p -0.4 112036.036p 0.4 112456.787p 0.4 112531.787p -0.4 113464.173p -0.4
+ 113539.173p 0.4 116471.037p 0.4 116546.037p -0.4 116968.884p -0.4 117043.884p 0.4 117465.361p 0.4
+ 117540.361p -0.4 118955.656p -0.4 119030.656p 0.4 119960.221p 0.4 120035.221p -0.4 120458.643p -0.4
+ 120533.643p 0.4 120957.752p 0.4 121032.752p -0.4 123459.962p -0.4 123534.962p 0.4 124961.494p 0.4
+ 125036.494p -0.4 125962.052p -0.4 126037.052p 0.4 126464.423p 0.4 126539.423p -0.4 126958.957p -0.4
+ 127033.957p 0.4 128458.755p 0.4 128533.755p -0.4 130460.202p -0.4 130535.202p 0.4 130962.328p 0.4
+ 131037.328p -0.4 131963.807p -0.4 132038.807p 0.4 132458.617p 0.4 132533.617p -0.4 132961.389p -0.4
+ 133036.389p 0.4 134458.507p 0.4 134533.507p -0.4 135459.602p -0.4 135534.602p 0.4 135960.460p 0.4
+ 136035.460p -0.4 137467.081p -0.4 137542.081p 0.4 138461.741p 0.4 138536.741p -0.4 138964.678p -0.4
+ 139039.678p 0.4 140464.148p 0.4 140539.148p -0.4 141464.766p -0.4 141539.766p 0.4 141964.948p 0.4
+ 142039.948p -0.4 142454.443p -0.4 142529.443p 0.4 143461.079p 0.4 143536.079p -0.4 144459.298p -0.4
+ 144534.298p 0.4 144959.655p 0.4 145034.655p -0.4 145464.021p -0.4 145539.021p 0.4 146470.379p 0.4
+ 146545.379p -0.4 147465.960p -0.4 147540.960p 0.4 147962.737p 0.4 148037.737p -0.4 148463.313p -0.4
+ 148538.313p 0.4 149960.199p 0.4 150035.199p -0.4 150464.787p -0.4 150539.787p 0.4)
Vn en 0 pwl(0.000p -0.016 963.067p -0.016 1038.067p 0.4 1460.932p 0.4 1535.932p -0.4 2455.176p -0.4
+ 2530.176p 0.4 2967.899p 0.4 3042.899p -0.4 3961.524p -0.4 4036.524p 0.4 4963.344p 0.4
+ 5038.344p -0.4 5460.839p -0.4 5535.839p 0.4 5965.433p 0.4 6040.433p -0.4 7460.124p -0.4
+ 7535.124p 0.4 8462.202p 0.4 8537.202p -0.4 8964.136p -0.4 9039.136p 0.4 9460.678p 0.4
+ 9535.678p -0.4 10459.823p -0.4 10534.823p 0.4 10965.024p 0.4 11040.024p -0.4 11463.064p -0.4
+ 11538.064p 0.4 11963.492p 0.4 12038.492p -0.4 13464.850p -0.4 13539.850p 0.4 14457.585p 0.4
+ 14532.585p -0.4 14957.312p -0.4 15032.312p 0.4 15457.986p 0.4 15532.986p -0.4 16965.735p -0.4
+ 17040.735p 0.4 17464.667p 0.4 17539.667p -0.4 19465.105p -0.4 19540.105p 0.4 20461.234p 0.4
+ 20536.234p -0.4 20963.229p -0.4 21038.229p 0.4 21467.904p 0.4 21542.904p -0.4 22960.810p -0.4
+ 23035.810p 0.4 23961.795p 0.4 24036.795p -0.4 24956.882p -0.4 25031.882p 0.4 26458.244p 0.4
+ 26533.244p -0.4 26962.961p -0.4 27037.961p 0.4 27466.147p 0.4 27541.147p -0.4 28969.625p -0.4
+ 29044.625p 0.4 29961.659p 0.4 30036.659p -0.4 30460.187p -0.4 30535.187p 0.4 30964.444p 0.4
+ 31039.444p -0.4 31461.910p -0.4 31536.910p 0.4 31961.964p 0.4 32036.964p -0.4 32462.184p -0.4
+ 32537.184p 0.4 33459.301p 0.4 33534.301p -0.4 34966.096p -0.4 35041.096p 0.4 35967.030p 0.4
+ 36042.030p -0.4 36462.473p -0.4 36537.473p 0.4 36960.274p 0.4 37035.274p -0.4 39963.563p -0.4
+ 40038.563p 0.4 40463.749p 0.4 40538.749p -0.4 40961.670p -0.4 41036.670p 0.4 41965.175p 0.4
+ 42040.175p -0.4 42462.186p -0.4 42537.186p 0.4 42960.223p 0.4 43035.223p -0.4 44463.070p -0.4
+ 44538.070p 0.4 46962.960p 0.4 47037.960p -0.4 48462.642p -0.4 48537.642p 0.4 48961.196p 0.4
+ 49036.196p -0.4 50460.037p -0.4 50535.037p 0.4 51461.711p 0.4 51536.711p -0.4 51963.703p -0.4
+ 52038.703p 0.4 53963.456p 0.4 54038.456p -0.4 54461.131p -0.4 54536.131p 0.4 55459.358p 0.4
+ 55534.358p -0.4 56459.635p -0.4 56534.635p 0.4 57456.595p 0.4 57531.595p -0.4 57965.198p -0.4
+ 58040.198p 0.4 58462.025p 0.4 58537.025p -0.4 59467.535p -0.4 59542.535p 0.4 60960.264p 0.4
+ 61035.264p -0.4 61962.008p -0.4 62037.008p 0.4 62464.674p 0.4 62539.674p -0.4 62964.894p -0.4
+ 63039.894p 0.4 63460.497p 0.4 63535.497p -0.4 63960.852p -0.4 64035.852p 0.4 64460.904p 0.4
+ 64535.904p -0.4 65962.223p -0.4 66037.223p 0.4 66464.573p 0.4 66539.573p -0.4 66966.461p -0.4
+ 67041.461p 0.4 67964.153p 0.4 68039.153p -0.4 68461.167p -0.4 68536.167p 0.4 68968.726p 0.4
+ 69043.726p -0.4 71961.348p -0.4 72036.348p 0.4 72957.815p 0.4 73032.815p -0.4 74467.667p -0.4
+ 74542.667p 0.4 74961.635p 0.4 75036.635p -0.4 76463.787p -0.4 76538.787p 0.4 78963.293p 0.4
+ 79038.293p -0.4 79464.743p -0.4 79539.743p 0.4 79964.458p 0.4 80039.458p -0.4 80462.238p -0.4
+ 80537.238p 0.4 81460.086p 0.4 81535.086p -0.4 82456.135p -0.4 82531.135p 0.4 83461.781p 0.4
+ 83536.781p -0.4 83961.746p -0.4 84036.746p 0.4 85959.496p 0.4 86034.496p -0.4 87965.630p -0.4
+ 88040.630p 0.4 88464.024p 0.4 88539.024p -0.4 88956.591p -0.4 89031.591p 0.4 89462.866p 0.4
+ 89537.866p -0.4 89958.706p -0.4 90033.706p 0.4 90465.909p 0.4 90540.909p -0.4 91459.189p -0.4
+ 91534.189p 0.4 92961.784p 0.4 93036.784p -0.4 93467.076p -0.4 93542.076p 0.4 94964.232p 0.4
+ 95039.232p -0.4 97964.198p -0.4 98039.198p 0.4 98468.376p 0.4 98543.376p -0.4 98963.115p -0.4
+ 99038.115p 0.4 99966.837p 0.4 100041.837p -0.4 100964.010p -0.4 101039.010p 0.4 101965.292p 0.4
+ 102040.292p -0.4 102459.952p -0.4 102534.952p 0.4 104961.552p 0.4 105036.552p -0.4 106462.701p -0.4
+ 106537.701p 0.4 106961.792p 0.4 107036.792p -0.4 107464.714p -0.4 107539.714p 0.4 107963.632p 0.4
+ 108038.632p -0.4 108463.341p -0.4 108538.341p 0.4 108959.546p 0.4 109034.546p -0.4 109966.589p -0.4
+ 110041.589p 0.4 111961.036p 0.4 112036.036p -0.4 112456.787p -0.4 112531.787p 0.4 113464.173p 0.4
+ 113539.173p -0.4 116471.037p -0.4 116546.037p 0.4 116968.884p 0.4 117043.884p -0.4 117465.361p -0.4
+ 117540.361p 0.4 118955.656p 0.4 119030.656p -0.4 119960.221p -0.4 120035.221p 0.4 120458.643p 0.4
+ 120533.643p -0.4 120957.752p -0.4 121032.752p 0.4 123459.962p 0.4 123534.962p -0.4 124961.494p -0.4
+ 125036.494p 0.4 125962.052p 0.4 126037.052p -0.4 126464.423p -0.4 126539.423p 0.4 126958.957p 0.4
+ 127033.957p -0.4 128458.755p -0.4 128533.755p 0.4 130460.202p 0.4 130535.202p -0.4 130962.328p -0.4
+ 131037.328p 0.4 131963.807p 0.4 132038.807p -0.4 132458.617p -0.4 132533.617p 0.4 132961.389p 0.4
+ 133036.389p -0.4 134458.507p -0.4 134533.507p 0.4 135459.602p 0.4 135534.602p -0.4 135960.460p -0.4
+ 136035.460p 0.4 137467.081p 0.4 137542.081p -0.4 138461.741p -0.4 138536.741p 0.4 138964.678p 0.4
+ 139039.678p -0.4 140464.148p -0.4 140539.148p 0.4 141464.766p 0.4 141539.766p -0.4 141964.948p -0.4
+ 142039.948p 0.4 142454.443p 0.4 142529.443p -0.4 143461.079p -0.4 143536.079p 0.4 144459.298p 0.4
+ 144534.298p -0.4 144959.655p -0.4 145034.655p 0.4 145464.021p 0.4 145539.021p -0.4 146470.379p -0.4
+ 146545.379p 0.4 147465.960p 0.4 147540.960p -0.4 147962.737p -0.4 148037.737p 0.4 148463.313p 0.4
+ 148538.313p -0.4 149960.199p -0.4 150035.199p 0.4 150464.787p 0.4 150539.787p -0.4)
Rp ep outp 50
Rn en outn 50
Cpadp outp 0 2e-13
Cpadn outn 0 2e-13
.ends
.end

* rx_lane: the receive lane's top level, wiring the leaf blocks
.subckt rx_lane padp padn iref b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 rd0 rd1 cs0 cs1 g0 g1
+ pd_en fll_up fll_dn lf_rst rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss

* data path
xterm padp padn vdd vss term
xbias iref vbn vdd vss bias
xctle padp padn eqp eqn vbn vdd vss ctle
xlim eqp eqn dp dn vbn vdd vss lim
xsa0 dp dn ck1 d0 d0b vdd vss sa
xsa1 dp dn ck3 d1 d1b vdd vss sa
xsa2 dp dn ck5 d2 d2b vdd vss sa
xsa3 dp dn ck7 d3 d3b vdd vss sa
xdes d0 d1 d2 d3 ck0 ck2 ck4 ck6 rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss des

* clock recovery
xdly dp dn c0 c1 c2 c3 c4 c5 dlp dln vbn vdd vss dly
xpd dlp dln s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1 pdp pdn vbn vdd vss pd
xgmlf pdp pdn pd_en fll_up fll_dn lf_rst g0 g1 vctrl vbn vdd vss gmlf
xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring
xck0 s1p s1n ck0 ck4 vbn vdd vss ckbuf
xck1 s2p s2n ck1 ck5 vbn vdd vss ckbuf
xck2 s3p s3n ck2 ck6 vbn vdd vss ckbuf
xck3 s4p s4n ck3 ck7 vbn vdd vss ckbuf

* wire loads between blocks: 1 fF a fan-out plus 0.2 fF/um of planned wire
* ctle to lim, 30 um
cweqp eqp vss 7f
cweqn eqn vss 7f
* lim to four samplers and the delay line, 120 um spine
cwdp dp vss 29f
cwdn dn vss 29f
* delay line to detector, 40 um
cwdlp dlp vss 9f
cwdln dln vss 9f
* ring phases to one clock buffer and the detector, 60 um each
cws1p s1p vss 14f
cws1n s1n vss 14f
cws2p s2p vss 14f
cws2n s2n vss 14f
cws3p s3p vss 14f
cws3n s3n vss 14f
cws4p s4p vss 14f
cws4n s4n vss 14f
* sampler clocks, 80 um each
cwck1 ck1 vss 17f
cwck3 ck3 vss 17f
cwck5 ck5 vss 17f
cwck7 ck7 vss 17f
* retiming clocks to the deserialiser, 80 um each
cwck0 ck0 vss 17f
cwck2 ck2 vss 17f
cwck4 ck4 vss 17f
cwck6 ck6 vss 17f
* sampler outputs to the deserialiser, 40 um
cwd0 d0 vss 9f
cwd1 d1 vss 9f
cwd2 d2 vss 9f
cwd3 d3 vss 9f
* detector output and control voltage, 50 um
cwpdp pdp vss 11f
cwpdn pdn vss 11f
cwvctrl vctrl vss 22f
* bias line to every tail, 300 um
cwvbn vbn vss 70f
.ends rx_lane

behavioural receive lane: PRBS7 through the channel with the CDR closed
.include term.sp
.include bias.sp
.include ctle.sp
.include lim.sp
.include dly.sp
.include pd.sp
.include gmlf.sp
.include ring.sp
.include ckbuf.sp
.include sa.sp
.include des.sp
.include ../../lane/rx_lane.sp
.include case.sp

* supplies and bias
vdd vdd 0 1.8
vss vss 0 0
iiref vss iref 50u

* far-end driver, and the aggressor on the receive board; the link holds the AC coupling
xvictim vtxp vtxn victim_driver
xaggressor atxp atxn aggressor_driver
xchannel vtxp vtxn padp padn atxp atxn chan_link

xlane padp padn iref b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 rd0 rd1 cs0 cs1 g0 g1
+ pd_en fll_up fll_dn lf_rst rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss rx_lane

* controls
vb0 b0 0 {1.8*band0}
vb1 b1 0 {1.8*band1}
vb2 b2 0 {1.8*band2}
vb3 b3 0 {1.8*band3}
vc0 c0 0 {1.8*code0}
vc1 c1 0 {1.8*code1}
vc2 c2 0 {1.8*code2}
vc3 c3 0 {1.8*code3}
vc4 c4 0 {1.8*code4}
vc5 c5 0 {1.8*code5}
vrd0 rd0 0 {1.8*rdcode0}
vrd1 rd1 0 {1.8*rdcode1}
vcs0 cs0 0 {1.8*cscode0}
vcs1 cs1 0 {1.8*cscode1}
vg0 g0 0 {1.8*gmcode0}
vg1 g1 0 {1.8*gmcode1}
vpden pd_en 0 {1.8*pden}
vup fll_up 0 0
vdown fll_dn 0 0
vreset lf_rst 0 0
vrstb rstb 0 1.8

* q loads: the logic's input pins
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cclk250 clk250 0 5f

.options interp
.control
set num_threads=1
tran 5p $&tstop
set wr_singlescale
set wr_vecnames
let data = v(xlane.dp) - v(xlane.dn)
let delayed = v(xlane.dlp) - v(xlane.dln)
let pdout = v(xlane.pdp) - v(xlane.pdn)
let vctrl = v(xlane.vctrl)
let ringx = v(xlane.xring.x)
let ringy = v(xlane.xring.y)
let pulse = v(xlane.xpd.pulse)
let ck1 = v(xlane.ck1)
let ck3 = v(xlane.ck3)
let ck5 = v(xlane.ck5)
let ck7 = v(xlane.ck7)
let decision0 = v(xlane.d0)
let decision1 = v(xlane.d1)
let decision2 = v(xlane.d2)
let decision3 = v(xlane.d3)
let out0 = v(q0)
let out1 = v(q1)
let out2 = v(q2)
let out3 = v(q3)
let out4 = v(q4)
let out5 = v(q5)
let out6 = v(q6)
let out7 = v(q7)
let word = v(clk250)
wrdata lane.txt data delayed pdout vctrl ringx ringy pulse ck1 ck3 ck5 ck7 decision0 decision1 decision2 decision3
+ out0 out1 out2 out3 out4 out5 out6 out7 word
.endc
.end

* ckbuf: ring phase to a complementary CMOS clock pair, ck high while inp > inn
.subckt ckbuf inp inn ck ckb vbn vdd vss

* CML preamp, 0.3 mA tail and 2 kohm loads, 0.6 V a side
XM1 dn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 dp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XR1 vdd dn vss sky130_fd_pr__res_high_po w=1.41 l=8.25
XR2 vdd dp vss sky130_fd_pr__res_high_po w=1.41 l=8.25

* AC coupling into self-biased inverters
* The 52 kohm feedback holds each inverter input at its own threshold, which sets the duty cycle to 50 %
* whatever the ring's common mode. The corner is near 40 MHz, so the ring must run before ck is valid.
XC1 dn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC2 dp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XR3 hn gn vss sky130_fd_pr__res_high_po w=0.35 l=60
XR4 hp gp vss sky130_fd_pr__res_high_po w=0.35 l=60
XM4 hn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 hn gn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM6 hp gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 hp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* pre-drivers
XM8 jn hn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 jn hn vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM10 jp hp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 jp hp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* weak cross-coupled pair, keeps jn and jp complementary
XM12 jn jp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM13 jn jp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM14 jp jn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM15 jp jn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* drivers, 10 fF more load delays the edge by about 4 ps
XM16 ck jn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM17 ck jn vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=4 ad=3.915 as=5.8725 pd=28.16 ps=42.24
XM18 ckb jp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM19 ckb jp vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=4 ad=3.915 as=5.8725 pd=28.16 ps=42.24

* wire loads
Cwtail tail vss 3f
Cwdn dn vss 4f
Cwdp dp vss 4f
Cwgn gn vss 3f
Cwgp gp vss 3f
Cwhn hn vss 4f
Cwhp hp vss 4f
Cwjn jn vss 6f
Cwjp jp vss 6f
.ends ckbuf

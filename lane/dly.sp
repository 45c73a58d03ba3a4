* dly: 6-bit data delay, 16 CML stages with switched MOS-cap loads and a three-stage CML output driver
.subckt dly inp inn c0 c1 c2 c3 c4 c5 outp outn vbn vdd vss

* code line drivers, sized to their lines so a new code settles within 0.3 ns at ss
* A line goes low when its bit is set, which inverts the pfet caps on it.
XMgp0 g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgn0 g0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp1 g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgn1 g1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp2 g2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgn2 g2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp3 g3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgn3 g3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgp4 g4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XMgn4 g4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
XMgp5 g5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
XMgn5 g5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4

* Four units a stage at most, so no stage adds more than about 50 ps at ss.

* c5, 32 units
X1 inp inn a1p a1n g5 vbn vdd vss dly_stage
X2 a1p a1n a2p a2n g5 vbn vdd vss dly_stage
X3 a2p a2n a3p a3n g5 vbn vdd vss dly_stage
X4 a3p a3n a4p a4n g5 vbn vdd vss dly_stage
X5 a4p a4n a5p a5n g5 vbn vdd vss dly_stage
X6 a5p a5n a6p a6n g5 vbn vdd vss dly_stage
X7 a6p a6n a7p a7n g5 vbn vdd vss dly_stage
X8 a7p a7n a8p a8n g5 vbn vdd vss dly_stage

* c4, 16 units
X9 a8p a8n a9p a9n g4 vbn vdd vss dly_stage
X10 a9p a9n a10p a10n g4 vbn vdd vss dly_stage
X11 a10p a10n a11p a11n g4 vbn vdd vss dly_stage
X12 a11p a11n a12p a12n g4 vbn vdd vss dly_stage

* c3, 8 units
X13 a12p a12n a13p a13n g3 vbn vdd vss dly_stage
X14 a13p a13n a14p a14n g3 vbn vdd vss dly_stage

* c2, 4 units
X15 a14p a14n a15p a15n g2 vbn vdd vss dly_stage

* c1 and c0, 3 units
X16 a15p a15n a16p a16n vbn vdd vss dly_cell
XMc16p1 a16p g1 a16p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.95 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMc16n1 a16n g1 a16n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.95 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMc16p0 a16p g0 a16p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.95 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMc16n0 a16n g0 a16n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.95 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* output driver, no switched load
* The detector must see the limiter's swing and edges. The last stage's 0.44 Vppd edge is 190 ps
* long at code 63, so two gain stages steepen it before the output stage switches.
X17 a16p a16n a17p a17n vbn vdd vss dly_gain
X18 a17p a17n a18p a18n vbn vdd vss dly_predrv
Xout a18p a18n outp outn vbn vdd vss dly_out

* wire loads, stages on a 10 um pitch
Cwa1p a1p vss 4f
Cwa1n a1n vss 4f
Cwa2p a2p vss 4f
Cwa2n a2n vss 4f
Cwa3p a3p vss 4f
Cwa3n a3n vss 4f
Cwa4p a4p vss 4f
Cwa4n a4n vss 4f
Cwa5p a5p vss 4f
Cwa5n a5n vss 4f
Cwa6p a6p vss 4f
Cwa6n a6n vss 4f
Cwa7p a7p vss 4f
Cwa7n a7n vss 4f
Cwa8p a8p vss 4f
Cwa8n a8n vss 4f
Cwa9p a9p vss 4f
Cwa9n a9n vss 4f
Cwa10p a10p vss 4f
Cwa10n a10n vss 4f
Cwa11p a11p vss 4f
Cwa11n a11n vss 4f
Cwa12p a12p vss 4f
Cwa12n a12n vss 4f
Cwa13p a13p vss 4f
Cwa13n a13n vss 4f
Cwa14p a14p vss 4f
Cwa14n a14n vss 4f
Cwa15p a15p vss 4f
Cwa15n a15n vss 4f
Cwa16p a16p vss 5f
Cwa16n a16n vss 5f
Cwa17p a17p vss 3f
Cwa17n a17n vss 3f
Cwa18p a18p vss 3f
Cwa18n a18n vss 3f
Cwg0 g0 vss 5f
Cwg1 g1 vss 5f
Cwg2 g2 vss 7f
Cwg3 g3 vss 11f
Cwg4 g4 vss 19f
Cwg5 g5 vss 35f
Cwvbn vbn vss 51f
.ends dly

* one delay stage with four switched units per side
.subckt dly_stage inp inn outp outn g vbn vdd vss
X1 inp inn outp outn vbn vdd vss dly_cell
* 4.4 fF switched a unit, 0.7 fF left when off; narrow w keeps that residue small
XMcp outp g outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.95 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMcn outn g outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.95 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
.ends dly_stage

* CML cell, 75 uA, about 220 mV a side at tt
.subckt dly_cell inp inn outp outn vbn vdd vss
* 2.9 kOhm loads
XR1 vdd outn vss sky130_fd_pr__res_high_po w=0.5 l=3.33
XR2 vdd outp vss sky130_fd_pr__res_high_po w=0.5 l=3.33
* w=4 for a gain of about 1.7 at ss, so every stage still switches fully
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 75 uA tail
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Cwtail tail vss 2.4f
.ends dly_cell

* first gain stage, 100 uA, about 0.6 Vppd
.subckt dly_gain inp inn outp outn vbn vdd vss
* 3 kOhm loads
XR1 vdd outn vss sky130_fd_pr__res_high_po w=0.5 l=3.44
XR2 vdd outp vss sky130_fd_pr__res_high_po w=0.5 l=3.44
* w=8 for a low overdrive, so the last stage's 0.44 Vppd switches it fully at ss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 100 uA tail
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cwtail tail vss 2.4f
.ends dly_gain

* pre-driver, 200 uA, about 1.2 Vppd
.subckt dly_predrv inp inn outp outn vbn vdd vss
* 3 kOhm loads, twice the output pair's switching range, so it switches in the steep middle of the edge
XR1 vdd outn vss sky130_fd_pr__res_high_po w=0.5 l=3.44
XR2 vdd outp vss sky130_fd_pr__res_high_po w=0.5 l=3.44
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 200 uA tail
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cwtail tail vss 2.4f
.ends dly_predrv

* output driver, 300 uA into 2.33 kOhm, 1.4 Vppd at 1.45 V common mode like the limiter's output
.subckt dly_out inp inn outp outn vbn vdd vss
* 2.33 kOhm loads, 0.7 V drop when fully switched
XR1 vdd outn vss sky130_fd_pr__res_high_po w=1 l=6
XR2 vdd outp vss sky130_fd_pr__res_high_po w=1 l=6
* A wider pair slows the output with its own drain and overlap caps (69 ps against 48 ps at w=16
* and w=8 from an ideal input). Keep one finger, because 3 um fingers at l=0.15 fail the ff model's
* parameter check.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 300 uA tail
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
Cwtail tail vss 3f
.ends dly_out

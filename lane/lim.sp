* lim: two-stage CML limiter, resistive loads
.subckt lim inp inn outp outn vbn vdd vss

* stage 1
XM1 x1n inp s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32   ; gm*RL about 2.3 at 0.75 mA a side
XM2 x1p inn s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XRL1 vdd x1n vss sky130_fd_pr__res_high_po w=5.73 l=5.77   ; 400 ohm, 1.5 V common mode at 1.5 mA
XRL2 vdd x1p vss sky130_fd_pr__res_high_po w=5.73 l=5.77
XT1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8   ; 1.5 mA

* stage 2, drives four samplers and the delay line
XM3 outn x1p s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XM4 outp x1n s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XRL3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.77   ; 1.2 Vppd when fully switched
XRL4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.77
XT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8

* wire loads
Cwx1n x1n vss 6f
Cwx1p x1p vss 6f
Cws1 s1 vss 4f
Cws2 s2 vss 4f
.ends lim

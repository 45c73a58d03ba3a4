* ctle: two source-degenerated CML stages, R_S || C_S between split tails
.subckt ctle inp inn outp outn vbn vdd vss

* stage 1, input at the pads' 1.2 V common mode
XM1 x1n inp s1p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; wide to keep vgs low, so the tails stay saturated at ss
XM2 x1p inn s1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XRL1 vdd x1n vss sky130_fd_pr__res_high_po w=5.73 l=4.01   ; 300 ohm, 1.5 V common mode at 1 mA
XRL2 vdd x1p vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XRS1 s1p s1n vss sky130_fd_pr__res_high_po w=2.85 l=1.2   ; 280 ohm, about 0 dB at DC
XCS1 s1p s1n sky130_fd_pr__cap_mim_m3_1 w=38 l=38   ; 2.9 pF, zero near 200 MHz
XT1 s1p vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8   ; 1 mA
XT2 s1n vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* stage 2
XM3 outn x1p s2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM4 outp x1n s2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRL3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XRL4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XRS2 s2p s2n vss sky130_fd_pr__res_high_po w=2.85 l=1.2
XCS2 s2p s2n sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XT3 s2p vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XT4 s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* wire loads
Cwx1n x1n vss 6f
Cwx1p x1p vss 6f
Cws1p s1p vss 5f
Cws1n s1n vss 5f
Cws2p s2p vss 5f
Cws2n s2n vss 5f
.ends ctle

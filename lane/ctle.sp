* ctle: two source-degenerated CML stages, R_S || C_S between split tails
.subckt ctle inp inn outp outn vbn vdd vss

* stage 1, input at the pads' 1.2 V common mode
XM1 x1n inp s1p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; wide to keep vgs low, so the tails stay saturated at ss
XM2 x1p inn s1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XRL1 vdd x1n vss sky130_fd_pr__res_high_po w=5.73 l=4.01   ; 300 ohm, 1.5 V common mode at 1 mA
XRL2 vdd x1p vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XRS1 s1p s1n vss sky130_fd_pr__res_high_po w=2.85 l=1.2   ; 280 ohm, about 0 dB at DC
XCS1 s1p s1n sky130_fd_pr__cap_mim_m3_1 w=38 l=38   ; 2.9 pF, zero near 200 MHz
XT1 s1p vbt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4   ; 0.93 mA at tt, wide to stay saturated at 1.7 mA
XT2 s1n vbt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4

* stage 2
XM3 outn x1p s2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM4 outp x1n s2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRL3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XRL4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XRS2 s2p s2n vss sky130_fd_pr__res_high_po w=2.85 l=1.2
XCS2 s2p s2n sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XT3 s2p vbt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4
XT4 s2n vbt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4

* tail bias
* The tails follow 1/R of the poly, so gm times R_S holds where the transistors and the
* resistors move apart.
XB vbn vbt vdd vss ctle_tailbias

* wire loads
Cwx1n x1n vss 6f
Cwx1p x1p vss 6f
Cws1p s1p vss 5f
Cws1n s1n vss 5f
Cws2p s2p vss 5f
Cws2n s2n vss 5f
.ends ctle

* ctle_tailbias: constant-gm reference for the ctle tails
.subckt ctle_tailbias vbn vbt vdd vss

* beta multiplier, 15 uA a branch at tt
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 nx ng sr vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRB sr vss vss sky130_fd_pr__res_high_po w=1.41 l=18.2   ; about 4.5 kohm, sets gm of XM1 near 1/RB
XP1 ng nx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 nx nx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* XS1 pulls nx down into ng while the loop is off. Running, ng sits near vbn and the source's
* body effect keeps XS1 off at every corner.
XS1 nx vbn ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail mirror
* XP3 gives 1.6 times the branch current and XF takes a fixed 0.6 of it back from vbn, so the
* tails move about 1.5 times as far as the reference does. A plain mirror leaves the hot low-R
* corners short of gm.
XP3 vbt nx vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
XF vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   ; about 7 uA
XMD vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   ; 15 uA at tt
XC1 vbt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
Cwng ng vss 2f
Cwnx nx vss 3f
Cwsr sr vss 1f
Cwvbt vbt vss 5f
.ends ctle_tailbias

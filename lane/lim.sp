* lim: two-stage CML limiter, resistive loads
.subckt lim inp inn outp outn vbn vdd vss

* stage 1
XM1 x1n inp s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32   ; gm*RL about 2.6 at 0.75 mA a side
XM2 x1p inn s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XRL1 vdd x1n vss sky130_fd_pr__res_high_po w=5.73 l=6.83   ; 460 ohm, 1.45 V common mode at 1.5 mA
XRL2 vdd x1p vss sky130_fd_pr__res_high_po w=5.73 l=6.83
XT1 s1 vbt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4   ; 1.5 mA at tt, wide to stay saturated at 2.7 mA

* stage 2, drives four samplers and the delay line
XM3 outn x1p s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XM4 outp x1n s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XRL3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.83   ; 1.4 Vppd when fully switched
XRL4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.83
XT2 s2 vbt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4

* tail bias, gm follows 1/R of the loads
XB vbn vbt vdd vss lim_tailbias

* wire loads
Cwx1n x1n vss 6f
Cwx1p x1p vss 6f
Cws1 s1 vss 4f
Cws2 s2 vss 4f
.ends lim

* lim_tailbias: constant-gm reference for the lim tails
.subckt lim_tailbias vbn vbt vdd vss

* beta multiplier, 15 uA a branch at tt
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 nx ng sr vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRB sr vss vss sky130_fd_pr__res_high_po w=1.41 l=18.8   ; about 4.5 kohm, sets gm of XM1 near 1/RB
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
XMD vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; 15 uA at tt
XC1 vbt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
Cwng ng vss 2f
Cwnx nx vss 3f
Cwsr sr vss 1f
Cwvbt vbt vss 5f
.ends lim_tailbias

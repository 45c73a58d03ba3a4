* term: 2 x 50 ohm termination to a biased centre tap, ESD clamps, pad plates
.subckt term padp padn vdd vss

* 50 ohm a side as four 200 ohm legs, because one leg that short would be mostly head resistance
XRP1 padp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP2 padp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP3 padp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP4 padp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN1 padn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN2 padn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN3 padn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN4 padn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* centre tap at 0.67 vdd, 100 uA
XRT ct vdd vss sky130_fd_pr__res_high_po w=1.41 l=24.55
XRB ct vss vss sky130_fd_pr__res_high_po w=1.41 l=51.08
XCT ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ESD clamps
XMNP padp vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMPP padp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMNN padn vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMPN padn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* pad plate and wire, sized so pad, clamps, resistors and the ctle gates make 200 fF a side
Cwpadp padp vss 93f
Cwpadn padn vss 93f
Cwct ct vss 12f
.ends term

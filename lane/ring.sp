* ring: four-stage differential ring oscillator, 500 MHz, binary band caps

* tail bias and load bias from vctrl
.subckt ring_bias vctrl nb vbp vdd vss

* fixed part of the reference, about 45 uA at tt
XR1 vdd nb vss sky130_fd_pr__res_high_po w=0.69 l=45
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vctrl part, 0 to 24 uA over 0.54 to 1.26 V at tt
* The degeneration resistor sets Kvco. The device is wide and long so it conducts from the bottom of the range.
XM2 pg vctrl dg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 dg vss vss sky130_fd_pr__res_high_po w=0.69 l=36
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of one load carrying the whole tail, 1/8 scale, sets the low rail of the swing
XM5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* wire loads
Cwvctrl vctrl vss 5f
Cwnb nb vss 26f
Cwvbp vbp vss 30f
Cwpg pg vss 3f
Cwdg dg vss 2f
.ends ring_bias

* delay cell, outp follows inp; cload and cband are the sides in um of the fixed and LSB band caps
.subckt ring_cell inp inn outp outn nb vbp b0 b1 b2 b3 vdd vss cload=3.5 cband=2.9

* input pair, wide for tail headroom
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* symmetric loads, about 1 Vpp a side
XM3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM5 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* tail, 12x the reference (0.58 mA at 0.9 V)
XM7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* fixed load, 25 fF at the defaults
* The fixed load is small and the band caps large, so that band 0 still reaches 500 MHz at ss and -40 C
* and band 15 comes down to it at ff and -40 C, each with vctrl inside 30 to 70 % of VDD. Most of band 0's
* load is then the devices', the taps' and the wires'.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w={cload} l={cload}
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w={cload} l={cload}

* band caps, 17 fF LSB at the defaults
XC3 outp xp0 sky130_fd_pr__cap_mim_m3_1 w={cband} l={cband}
XC4 outp xp1 sky130_fd_pr__cap_mim_m3_1 w={cband} l={2*cband}
XC5 outp xp2 sky130_fd_pr__cap_mim_m3_1 w={2*cband} l={2*cband}
XC6 outp xp3 sky130_fd_pr__cap_mim_m3_1 w={2*cband} l={4*cband}
XC7 outn xn0 sky130_fd_pr__cap_mim_m3_1 w={cband} l={cband}
XC8 outn xn1 sky130_fd_pr__cap_mim_m3_1 w={cband} l={2*cband}
XC9 outn xn2 sky130_fd_pr__cap_mim_m3_1 w={2*cband} l={2*cband}
XC10 outn xn3 sky130_fd_pr__cap_mim_m3_1 w={2*cband} l={4*cband}

* band switches scale with their caps, about 20 ps of RC each
XM8 xp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM9 xp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10 xp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM11 xp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM12 xn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM13 xn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM14 xn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM15 xn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* keepers, on while their band bit is low
* An off lower plate is tied to its own top plate. It then follows the output with no DC across the cap
* and stays above vss. The keepers are short, since an on keeper's gate loads the output, and their widths
* scale with the caps, the LSB's at the minimum. A released plate reaches the output's level about 2 ns
* after its switch opens (tt).
XM16 outp b0 xp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM17 outp b1 xp1 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84
XM18 outp b2 xp2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM19 outp b3 xp3 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XM20 outn b0 xn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 outn b1 xn1 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84
XM22 outn b2 xn2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM23 outn b3 xn3 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62

* wire loads
Cwoutp outp vss 11f
Cwoutn outn vss 11f
Cwtail tail vss 4f
Cwxp0 xp0 vss 2f
Cwxp1 xp1 vss 2f
Cwxp2 xp2 vss 2f
Cwxp3 xp3 vss 2f
Cwxn0 xn0 vss 2f
Cwxn1 xn1 vss 2f
Cwxn2 xn2 vss 2f
Cwxn3 xn3 vss 2f
.ends ring_cell

* Outputs sit at about 1.2 V common mode with 1 Vpp a side at tt (2 Vppd), near sinusoidal.
* The ring has a balanced operating point, so a bench or the lane must start it with an .ic.
.subckt ring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
xbias vctrl nb vbp vdd vss ring_bias

* stages, crossed feedback into the first
x1 s4n s4p s1p s1n nb vbp b0 b1 b2 b3 vdd vss ring_cell
x2 s1p s1n s2p s2n nb vbp b0 b1 b2 b3 vdd vss ring_cell
x3 s2p s2n s3p s3n nb vbp b0 b1 b2 b3 vdd vss ring_cell
x4 s3p s3n s4p s4n nb vbp b0 b1 b2 b3 vdd vss ring_cell

* band lines, 100 um to eight switches
Cwb0 b0 vss 28f
Cwb1 b1 vss 28f
Cwb2 b2 vss 28f
Cwb3 b3 vss 28f
.ends ring

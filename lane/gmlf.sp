* gmlf: loop-filter transconductor with input select, hold steering and reset
.subckt gmlf pdp pdn pd_en fll_up fll_dn lf_rst g0 g1 vctrl vbn vdd vss

* control decode
XI1 pd_en_b pd_en vdd vss gmlf_inv
XI2 fll_up_b fll_up vdd vss gmlf_inv
XI3 fll_dn_b fll_dn vdd vss gmlf_inv
XI4 idle pd_en fll_up fll_dn vdd vss gmlf_nor3
XI5 busy idle vdd vss gmlf_inv
XI6 sel_pd pd_en_b fll_up fll_dn vdd vss gmlf_nor3
XI7 sel_pd_b sel_pd vdd vss gmlf_inv
XI8 drive idle lf_rst vdd vss gmlf_nor2
XI9 drive_b drive vdd vss gmlf_inv
XI10 lf_rst_b lf_rst vdd vss gmlf_inv

* reference ladder, 15 uA: 0.5*VDD, then forcing levels about the detector's common mode
XRL1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=69
XRL2 vmid vhi vss sky130_fd_pr__res_high_po w=0.35 l=18.6
XRL3 vhi vcm vss sky130_fd_pr__res_high_po w=0.35 l=6.7
XRL4 vcm vlo vss sky130_fd_pr__res_high_po w=0.35 l=6.7
XRL5 vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=33.8
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; holds vmid while the output is dumped into it

* input select: detector, forced up, forced down or both inputs on vcm
XS1 pdp gp sel_pd sel_pd_b vdd vss gmlf_tg
XS2 pdn gn sel_pd sel_pd_b vdd vss gmlf_tg
XS3 vlo gp fll_up fll_up_b vdd vss gmlf_tg
XS4 vhi gn fll_up fll_up_b vdd vss gmlf_tg
XS5 vhi gp fll_dn fll_dn_b vdd vss gmlf_tg
XS6 vlo gn fll_dn fll_dn_b vdd vss gmlf_tg
XS7 vcm gp idle busy vdd vss gmlf_tg
XS8 vcm gn idle busy vdd vss gmlf_tg

* tail bias
XB1 vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; 7.5 uA reference, sized as the tails

* PMOS pair for the detector's 0.3 to 0.63 V common mode, 7.5 uA a side
* A tail mismatch reads straight as output current, so the tails are long and wide. They carry
* no signal, so their size costs no bandwidth.
XM1 d1 gp s1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; 3.6 um2 for 4 mV of pair offset, short for a low vsg at ss
XM2 d2 gn s2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XT1 s1 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; 128 um2, vdsat under 0.3 V where 0.43 V is left (ff)
XT2 s2 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degeneration: 10, +3 (g0), +8 (g1), +9 (g0 and g1) uA/V
* Only side 2 reaches the output, so the resistors are about half of what a two-sided output
* needs. The switches are pfets because the sources sit near 1.3 V, and wide so that their
* resistance, which grows at ss, stays a small part of each branch.
XRD1 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=65.4   ; about 80 kohm, 10 uA/V with the pair's 1/gm
XRD2 s1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=75     ; field 1, the band table's at tt: 9.9 MHz
XG2 r2 g0_b r2m vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRD2b r2m s2 vss sky130_fd_pr__res_high_po w=0.35 l=75
XRD3 s1 r3 vss sky130_fd_pr__res_high_po w=0.35 l=25     ; field 2, the band table's at ss and ff: 8.3 and 9.7 MHz
XG3 r3 g1_b r3m vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRD3b r3m s2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRD4 s1 r4 vss sky130_fd_pr__res_high_po w=0.35 l=8.2
XG4 r4 g0_b r4a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
XG5 r4a g1_b r4m vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRD4b r4m s2 vss sky130_fd_pr__res_high_po w=0.35 l=8.2
XI11 g0_b g0 vdd vss gmlf_inv
XI12 g1_b g1 vdd vss gmlf_inv

* cascode bias, tracks the mirror devices' thresholds
XB3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; weak, so XM10 keeps about 0.5 V, near the tails' own drop
XB5 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; twice XB4's current, so the nfet mirror stays saturated at ss
XB6 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output: side 2's current mirrored out, less a tail copy
* A pfet mirror from side 1 matched far worse than a third tail, and it added a pole. Side 1 keeps
* the same load as side 2, so both drains sit at the same voltage. The cascodes hold every mirror
* device's drain still, so the output current does not move with vctrl.
XM3 n3 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC3 d1 vcn n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 n4 d2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 6 um2: 7 mV of offset against a 175 MHz pole at tt
XMC4 d2 vcn n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 n8 d2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC8 go vcn n8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 p10 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; a third tail
XMC10 go vcp p10 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold steering and reset
* In hold the output is dumped into vmid, not left floating, so it stays settled and
* reconnects with only the small step between vmid and vctrl.
XS9 go vctrl drive drive_b vdd vss gmlf_tg
XS10 go vmid drive_b drive vdd vss gmlf_tg
XS11 vmid vctrl lf_rst lf_rst_b vdd vss gmlf_tg

* loop filter
XR1 vctrl vz vss sky130_fd_pr__res_high_po w=1.41 l=52.5  ; 12.4 kohm, zero near 0.65 MHz
XC1 vz vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100         ; 20 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2          ; about 9 fF, small because its pole costs phase at crossover; the vctrl inputs add 55 fF

* wire loads
Cwgp gp vss 3f
Cwgn gn vss 3f
Cwvbt vbt vss 2f
Cws1 s1 vss 2f
Cws2 s2 vss 2f
Cwr2 r2 vss 1f
Cwr2m r2m vss 1f
Cwr3 r3 vss 1f
Cwr3m r3m vss 1f
Cwr4 r4 vss 1f
Cwr4a r4a vss 1f
Cwr4m r4m vss 1f
Cwd1 d1 vss 3f
Cwd2 d2 vss 3f
Cwn3 n3 vss 1f
Cwn4 n4 vss 1f
Cwn8 n8 vss 1f
Cwp10 p10 vss 1f
Cwgo go vss 4f
Cwvz vz vss 4f
Cwvcp vcp vss 3f
Cwvcn vcn vss 3f
Cwvhi vhi vss 3f
Cwvlo vlo vss 3f
Cwvcm vcm vss 3f
Cwvmid vmid vss 4f
Cwidle idle vss 4f
Cwbusy busy vss 3f
Cwdrive drive vss 3f
Cwdriveb drive_b vss 3f
Cwselpd sel_pd vss 3f
Cwselpdb sel_pd_b vss 3f
Cwpdenb pd_en_b vss 2f
Cwfllupb fll_up_b vss 2f
Cwflldnb fll_dn_b vss 2f
Cwlfrstb lf_rst_b vss 2f
Cwg0b g0_b vss 2f
Cwg1b g1_b vss 2f
.ends gmlf

.subckt gmlf_inv y a vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends gmlf_inv

.subckt gmlf_nor2 y a b vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cwm m vss 1f
.ends gmlf_nor2

.subckt gmlf_nor3 y a b c vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
Cwm1 m1 vss 1f
Cwm2 m2 vss 1f
.ends gmlf_nor3

.subckt gmlf_tg a b en en_b vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP a en_b b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends gmlf_tg

* pd: charge-sampling phase detector, pulse generator, four gated paths onto a shared C_S
.subckt pd dinp dinn s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1 pdp pdn vbn vdd vss

* ring taps, the same input pair on every phase so the ring is loaded alike
XT1 s1p s1n t1p t1n vbn vdd vss pd_tap rs=20 rl=39 wt=6   ; linear, 0.36 V diff at the follower
XT2 s2p s2n t2p t2n vbn vdd vss pd_tap rs=2 rl=13 wt=10   ; limiting, sharp window edges
XT3 s3p s3n t3p t3n vbn vdd vss pd_tap rs=20 rl=39 wt=6
XT4 s4p s4n t4p t4n vbn vdd vss pd_tap rs=2 rl=13 wt=10

* lag on the sampled taps
* The window decode, its CMOS conversion and the path gate take about 250 ps more than a tap, so the
* sampled taps carry a pole near 500 MHz that delays their crossing by the same amount.
XL1P t1p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XL1N t1n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XL3P t3p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XL3N t3n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* followers drive the sampling switches, about 0.5 V common mode so the nfet switches turn on hard
XF1P t1p f1p vbn vdd vss pd_follower
XF1N t1n f1n vbn vdd vss pd_follower
XF3P t3p f3p vbn vdd vss pd_follower
XF3N t3n f3n vbn vdd vss pd_follower

* window converters, one a polarity
XCW2 t2p t2n s2c s2z vbn vdd vss pd_c2c
XCW2B t2n t2p s2c_b s2z_b vbn vdd vss pd_c2c
XCW4 t4p t4n s4c s4z vbn vdd vss pd_c2c
XCW4B t4n t4p s4c_b s4z_b vbn vdd vss pd_c2c

* window decode, active low: (-S4)(-S2), S2(-S4), S4 S2, (-S2) S4
* Both edges of a window come from a converter whose y falls, the opening one through one inverter (z of
* the opposite polarity) and the closing one through two (out). A converter's y rises late at ss and
* -40 C, so windows taken from rising and falling y were 0.73 UI wide there against 0.92 UI at tt.
XW0 win0_b s4z s2c_b vdd vss pd_nand2
XW1 win1_b s2z_b s4c_b vdd vss pd_nand2
XW2 win2_b s4z_b s2c vdd vss pd_nand2
XW3 win3_b s2z s4c vdd vss pd_nand2

* pulse generator: din against din delayed by two ring-cell replicas on vctrl and band
XDB vctrl nb vbp vdd vss pd_dbias
XD0 dinp dinn a0p a0n nb vbp b0 b1 b2 b3 vdd vss pd_dcell   ; buffer, so both XNOR inputs come through like cells
XD1 a0p a0n a1p a1n nb vbp b0 b1 b2 b3 vdd vss pd_dcell
XD2 a1p a1n a2p a2n nb vbp b0 b1 b2 b3 vdd vss pd_dcell

* each polarity has its own converter, so both pulse edges pass the same kind of edge
XCA a0p a0n da da_z vbn vdd vss pd_c2c
XCAB a0n a0p da_b da_bz vbn vdd vss pd_c2c
XCB a2p a2n db db_z vbn vdd vss pd_c2c
XCBB a2n a2p db_b db_bz vbn vdd vss pd_c2c
XPX pulse_x da db_b da_b db vdd vss pd_xnor
XPB1 pulse pulse_x vdd vss pd_inv w=1
XPB2 pulse_b pulse vdd vss pd_inv w=4   ; drives four path gates

* path gates: window AND pulse
XG0 g0 win0_b pulse_b vdd vss pd_nor2
XG1 g1 win1_b pulse_b vdd vss pd_nor2
XG2 g2 win2_b pulse_b vdd vss pd_nor2
XG3 g3 win3_b pulse_b vdd vss pd_nor2

* sampling switches: S1, S3, -S1, -S3, so every path has the same sign
XSP0 f1p g0 xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.3 kohm, small beside the follower
XSN0 f1n g0 xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP1 f3p g1 xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN1 f3n g1 xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 f1n g2 xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2 f1p g2 xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP3 f3n g3 xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN3 f3p g3 xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R_D by rd1 rd0: 2, 1, 0.67, 0.5 kohm
XRDP0 xp pdp vss sky130_fd_pr__res_high_po w=1.41 l=8.6
XRDN0 xn pdn vss sky130_fd_pr__res_high_po w=1.41 l=8.6
XRDP1 xp rp1 vss sky130_fd_pr__res_high_po w=1.41 l=8.6
XKP1 rp1 rd0 pdp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDN1 xn rn1 vss sky130_fd_pr__res_high_po w=1.41 l=8.6
XKN1 rn1 rd0 pdn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDP2 xp rp2 vss sky130_fd_pr__res_high_po w=2.85 l=8.6
XKP2 rp2 rd1 pdp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRDN2 xn rn2 vss sky130_fd_pr__res_high_po w=2.85 l=8.6
XKN2 rn2 rd1 pdn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C_S by cs1 cs0: about 22, 53, 83 and 114 fF at tt, the switched parts as two caps in series around their switch
* There is no fixed MIM. At cs 0, LOOP's reset field, C_S is the transconductor's inputs and the wiring,
* which puts the update pole well above 4x the crossover (per-pulse update 0.69 at ss against 0.28 with
* a 60 fF MIM).
XCS1A pdp c1a sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XK1 c1a cs0 c1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS1B c1b pdn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCS2A pdp c2a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XK2 c2a cs1 c2b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS2B c2b pdn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* wire loads
Cwnb nb vss 8f
Cwvbp vbp vss 8f
Cwt1p t1p vss 6f
Cwt1n t1n vss 6f
Cwt3p t3p vss 6f
Cwt3n t3n vss 6f
Cwt2p t2p vss 10f
Cwt2n t2n vss 10f
Cwt4p t4p vss 10f
Cwt4n t4n vss 10f
Cwf1p f1p vss 8f
Cwf1n f1n vss 8f
Cwf3p f3p vss 8f
Cwf3n f3n vss 8f
Cws2c s2c vss 2f
Cws2cb s2c_b vss 2f
Cws4c s4c vss 2f
Cws4cb s4c_b vss 2f
Cws2z s2z vss 2f
Cws2zb s2z_b vss 2f
Cws4z s4z vss 2f
Cws4zb s4z_b vss 2f
Cwwin0 win0_b vss 3f
Cwwin1 win1_b vss 3f
Cwwin2 win2_b vss 3f
Cwwin3 win3_b vss 3f
Cwa0p a0p vss 4f
Cwa0n a0n vss 4f
Cwa1p a1p vss 2f
Cwa1n a1n vss 2f
Cwa2p a2p vss 3f
Cwa2n a2n vss 3f
Cwda da vss 2f
Cwdab da_b vss 2f
Cwdb db vss 2f
Cwdbb db_b vss 2f
Cwpulsex pulse_x vss 1f
Cwpulse pulse vss 1f
Cwpulseb pulse_b vss 10f
Cwg0 g0 vss 6f
Cwg1 g1 vss 6f
Cwg2 g2 vss 6f
Cwg3 g3 vss 6f
Cwxp xp vss 8f
Cwxn xn vss 8f
Cwrp1 rp1 vss 1f
Cwrn1 rn1 vss 1f
Cwrp2 rp2 vss 1f
Cwrn2 rn2 vss 1f
Cwc1a c1a vss 1f
Cwc1b c1b vss 1f
Cwc2a c2a vss 1f
Cwc2b c2b vss 1f
.ends pd

* CML tap with split tails, rs sets the gain, rl the load
.subckt pd_tap inp inn outp outn vbn vdd vss rs=36 rl=26 wt=5
XM1 outn inp sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outp inn sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS sa sb vss sky130_fd_pr__res_high_po w=1.41 l={rs}
XTA sa vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l=0.5 nf=1 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XTB sb vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l=0.5 nf=1 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* loads in two segments each, as drawn
* A segment's head adds about 1.2 um of body, so each is 0.6 um short of half of rl.
XRA1 vdd ra vss sky130_fd_pr__res_high_po w=1.41 l={rl/2-0.6}
XRA2 ra outn vss sky130_fd_pr__res_high_po w=1.41 l={rl/2-0.6}
XRB1 vdd rb vss sky130_fd_pr__res_high_po w=1.41 l={rl/2-0.6}
XRB2 rb outp vss sky130_fd_pr__res_high_po w=1.41 l={rl/2-0.6}
Cwsa sa vss 1f
Cwsb sb vss 1f
.ends pd_tap

* source follower, 160 uA
* Its output resistance, not R_D or the switch, sets how far C_S moves in one pulse. At 80 uA the
* update at ss stayed at 0.57 with C_S at 25 fF.
.subckt pd_follower in out vbn vdd vss
XM1 vdd in out vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87   ; twice the width at twice the current, same 0.5 V drop
XT out vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87   ; two fingers keep the diffusion within reach of the row's tap
.ends pd_follower


.subckt pd_inv y a vdd vss w=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 nf=1 ad={0.58*w} as={0.58*w} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)}
.ends pd_inv

* nfets narrow and pfets wide, which trims the window to one UI
.subckt pd_nand2 y a b vdd vss
XMNA y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwm m vss 1f
.ends pd_nand2

.subckt pd_nor2 y a b vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwm m vss 1f
.ends pd_nor2

* CML to CMOS, rise and fall within 5 ps of each other at tt
.subckt pd_c2c inp inn out z vbn vdd vss
XM1 a inp s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 y inn s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT s vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P z y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N out z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2P out z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cws s vss 1f
Cwa a vss 1f
Cwy y vss 1f
Cwz z vss 1f
.ends pd_c2c

* XNOR of a and b from both polarities: low during the pulse
* Each pull-up is its own series pair, so rising and falling data pass mirror-image stacks. With one
* shared AOI22 pull-up node, rising data started its pulse 43 ps later than falling data at ss.
.subckt pd_xnor y a b_b a_b b vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 n1 b_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 y a_b n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 n2 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 y a_b p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 p1 b_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 y a p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 p2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwn1 n1 vss 1f
Cwn2 n2 vss 1f
Cwp1 p1 vss 1f
Cwp2 p2 vss 1f
.ends pd_xnor

* ring_bias at a quarter scale, gives the replicas their own nb and vbp from vctrl
.subckt pd_dbias vctrl nb vbp vdd vss
* R1 (180 um) and R2 (104 um) as chains of segments that fit the resistor row
* A segment's head adds about 1.1 um of body, so the chains are 10 and 5.6 um shorter and simulate the same.
XR1A vdd r1a vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1B r1a r1b vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1C r1b r1c vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1D r1c r1d vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1E r1d r1e vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1F r1e r1f vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1G r1f r1g vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1H r1g r1h vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1I r1h r1i vss sky130_fd_pr__res_high_po w=0.69 l=17
XR1J r1i nb vss sky130_fd_pr__res_high_po w=0.69 l=17
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08
XM2 pg vctrl dg vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2A dg r2a vss sky130_fd_pr__res_high_po w=0.69 l=16.405
XR2B r2a r2b vss sky130_fd_pr__res_high_po w=0.69 l=16.405
XR2C r2b r2c vss sky130_fd_pr__res_high_po w=0.69 l=16.405
XR2D r2c r2d vss sky130_fd_pr__res_high_po w=0.69 l=16.405
XR2E r2d r2e vss sky130_fd_pr__res_high_po w=0.69 l=16.405
XR2F r2e vss vss sky130_fd_pr__res_high_po w=0.69 l=16.405
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
Cwpg pg vss 2f
Cwdg dg vss 1f
.ends pd_dbias

* ring cell at a quarter of the ring's widths, so its tail matches pd_dbias
* Its own devices are about a quarter of the ring stage's load, so a cell cannot reach a quarter of the
* stage delay. Two cells of about half a stage are used.
.subckt pd_dcell inp inn outp outn nb vbp b0 b1 b2 b3 vdd vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=3.262 as=3.262 pd=23.37 ps=23.37
* swing completion
* The symmetric load's pull-up fades as its output nears vdd. A bare cell's output was still 0.25 V low
* one bit after a transition at ff, so its next crossing came 18 to 35 ps early. The cross-coupled pair
* and the clamp settle the swing inside the bit. Both scale with the tail by the square law.
* The pair is narrower than the 1.5 um that first fixed the shift, because its load slows the cells
* most at the ss lock point (vctrl 0.81 V), where the tail is weakest. At 0.7 um W at ss and ff sits
* about equally either side of half a UI.
XXP outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; a quarter of a load device
XXN outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XDP outp outp outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum width, a soft stop near 1 V across the outputs
XDN outn outn outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* band caps as switched gate caps, about a tenth of the ring's
* Widths follow the ring's band LSB (2.9 um MIM, 1.54 times the area of the 2.34 um it replaced). With
* the devices' own load as the rest of each stage's share, the pulse is 260, 264 and 231 ps wide at
* tt band 6 and vctrl 0.844 V, ss band 3 and 0.807 V, ff band 14 and 0.961 V (pulse generator alone,
* schematic).
XCP0 xp0 outp xp0 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XCP1 xp1 outp xp1 vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XCP2 xp2 outp xp2 vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XCP3 xp3 outp xp3 vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
XCN0 xn0 outn xn0 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XCN1 xn1 outn xn1 vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XCN2 xn2 outn xn2 vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XCN3 xn3 outn xn3 vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
XKP0 xp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP1 xp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP2 xp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKP3 xp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN0 xn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKN1 xn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKN2 xn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKN3 xn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keepers, on while their band bit is low
* An off gate cap's plate is held at vdd rather than at its output as in the ring. The cap then sits
* below inversion with no junction forward-biased, and the keeper's own gate stays off the output.
XHP0 xp0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP1 xp1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP2 xp2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP3 xp3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN0 xn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN1 xn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN2 xn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN3 xn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* no fixed cap
* The ring's band-0 load fell by about a third. With the 1.2 um MIM and the 1.5 um pair still in place,
* the pulse was 0.62, 0.70 and 0.52 UI wide at tt, ss and ff, so the devices and wires are the whole
* fixed load.
Cwtail tail vss 1f
Cwxp0 xp0 vss 0.5f
Cwxp1 xp1 vss 0.5f
Cwxp2 xp2 vss 0.5f
Cwxp3 xp3 vss 0.5f
Cwxn0 xn0 vss 0.5f
Cwxn1 xn1 vss 0.5f
Cwxn2 xn2 vss 0.5f
Cwxn3 xn3 vss 0.5f
.ends pd_dcell

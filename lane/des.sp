* des: 4:8 deserialiser, retiming of the four sampler outputs and the ring divided by 2
.subckt des d0 d1 d2 d3 ck0 ck2 ck4 ck6 rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss

* clock drivers, one per phase
Xck0 ck0 ckp0 ckn0 vdd vss des_ckdrv
Xck4 ck4 ckp4 ckn4 vdd vss des_ckdrv_strong
Xck6 ck6 ckp6 ckn6 vdd vss des_ckdrv
* ck2 is not used, so it gets the same input load as ck6 to keep its buffer balanced
XMd2p dummy2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2n dummy2 ck2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* d0 on ck6 and d1 on ck0, 2.5 UI after their samplers
* Margins at tt: setup 1.14 ns, hold 0.80 ns.
Xr0 d0 ckp6 ckn6 e0 vdd vss des_dff
Xr1 d1 ckp0 ckn0 e1 vdd vss des_dff

* common register on ck4
* d2 and d3 come straight from their samplers, 3.5 and 2.5 UI after sampling. The hold of d2 is the
* tightest in the block (0.24 ns at tt) because d2 changes half a UI plus the sampler delay after
* ck4. Every other path into this register has 0.5 ns or more.
Xa0 e0 ckp4 ckn4 a0 vdd vss des_dff
Xa1 e1 ckp4 ckn4 a1 vdd vss des_dff
Xa2 d2 ckp4 ckn4 a2 vdd vss des_dff
Xa3 d3 ckp4 ckn4 a3 vdd vss des_dff

* previous word, shifted on ck4 (hold 0.11 ns at tt, one flip-flop delay)
Xb0 a0 ckp4 ckn4 b0 vdd vss des_dff
Xb1 a1 ckp4 ckn4 b1 vdd vss des_dff
Xb2 a2 ckp4 ckn4 b2 vdd vss des_dff
Xb3 a3 ckp4 ckn4 b3 vdd vss des_dff

* divide by 2 on ck0
* The divider has no reset because the logic needs clk250 running to leave its own reset.
* A toggle flip-flop has no state it can stick in.
Xdiv toggle ckp0 ckn0 half vdd vss des_dff
XMtgp toggle half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtgn toggle half vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clk250 output buffer
XMc1p clkm half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc1n clkm half vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2p clk250 clkm vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMc2n clk250 clkm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output register on the falling edge of clk250, q0 the earliest bit
* It loads {b, a} 1 ns after ck4 (setup 1.21 ns, hold 0.76 ns at tt). q0..q7 change 0.29 ns
* after clk250 falls, so the logic sees 1.66 ns of setup and 2.31 ns of hold at tt.
Xcko toggle ckpo ckno vdd vss des_ckdrv_strong
XMrsp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo0 b0 ckpo ckno rst q0 vdd vss des_dffr
Xo1 b1 ckpo ckno rst q1 vdd vss des_dffr
Xo2 b2 ckpo ckno rst q2 vdd vss des_dffr
Xo3 b3 ckpo ckno rst q3 vdd vss des_dffr
Xo4 a0 ckpo ckno rst q4 vdd vss des_dffr
Xo5 a1 ckpo ckno rst q5 vdd vss des_dffr
Xo6 a2 ckpo ckno rst q6 vdd vss des_dffr
Xo7 a3 ckpo ckno rst q7 vdd vss des_dffr

* wire loads
Cwd0 d0 vss 4f
Cwd1 d1 vss 4f
Cwd2 d2 vss 4f
Cwd3 d3 vss 4f
Cwck0 ck0 vss 3f
Cwck2 ck2 vss 3f
Cwck4 ck4 vss 3f
Cwck6 ck6 vss 3f
Cwdummy2 dummy2 vss 1f
Cwckp0 ckp0 vss 6f
Cwckn0 ckn0 vss 6f
Cwckp4 ckp4 vss 20f
Cwckn4 ckn4 vss 20f
Cwckp6 ckp6 vss 3f
Cwckn6 ckn6 vss 3f
Cwckpo ckpo vss 20f
Cwckno ckno vss 20f
Cwe0 e0 vss 3f
Cwe1 e1 vss 3f
Cwa0 a0 vss 4f
Cwa1 a1 vss 4f
Cwa2 a2 vss 4f
Cwa3 a3 vss 4f
Cwb0 b0 vss 3f
Cwb1 b1 vss 3f
Cwb2 b2 vss 3f
Cwb3 b3 vss 3f
Cwhalf half vss 2f
Cwtoggle toggle vss 5f
Cwclkm clkm vss 3f
Cwclk250 clk250 vss 4f
Cwrstb rstb vss 2f
Cwrst rst vss 12f
Cwq0 q0 vss 2f
Cwq1 q1 vss 2f
Cwq2 q2 vss 2f
Cwq3 q3 vss 2f
Cwq4 q4 vss 2f
Cwq5 q5 vss 2f
Cwq6 q6 vss 2f
Cwq7 q7 vss 2f
.ends des

* clock driver, ckn inverted and ckp in phase with the input
.subckt des_ckdrv in ckp ckn vdd vss
XM1 ckn in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 ckn in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends des_ckdrv

* clock driver for eight flip-flops, same input load as des_ckdrv
.subckt des_ckdrv_strong in ckp ckn vdd vss
XM1 ckn in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 ckn in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends des_ckdrv_strong

* static transmission-gate master-slave flip-flop, loads on ckp rising
.subckt des_dff d ckp ckn q vdd vss

* master, open while ckp is low
XM1 m1 ckn d vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 m1 ckp d vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 m1 ckp m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 m1 ckn m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ckp is high
XM9 s1 ckp m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 s1 ckn m2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 s1 ckn s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 s1 ckp s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwm1 m1 vss 1f
Cwm2 m2 vss 1.2f
Cwm3 m3 vss 0.8f
Cws1 s1 vss 1f
Cws3 s3 vss 0.8f
Cwq q vss 1.2f
.ends des_dff

* the same flip-flop with q cleared while rst is high
.subckt des_dffr d ckp ckn rst q vdd vss

* master, open while ckp is low
XM1 m1 ckn d vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 m1 ckp d vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 m1 ckp m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 m1 ckn m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ckp is high
XM9 s1 ckp m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 s1 ckn m2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output NOR drives the port, so its stack is doubled
XM11 nor s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 q rst nor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 s1 ckn s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 s1 ckp s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwm1 m1 vss 1f
Cwm2 m2 vss 1.2f
Cwm3 m3 vss 0.8f
Cws1 s1 vss 1.2f
Cws3 s3 vss 0.8f
Cwnor nor vss 0.6f
Cwq q vss 1.2f
.ends des_dffr

* sa: StrongARM sampler with a held set-reset output, evaluates on clk rising
.subckt sa inp inn clk q qb vdd vss

* clocked tail
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ evaluation speed, w=6 misses 250 ps for 10 mV

* input pair
XM1 da inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for offset, about 3.7 mV sigma a device
XM2 db inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch
XM3 xa xb da vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refers to the input at about 0.46 of its own offset
XM4 xb xa db vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switches on late, its offset barely refers to the input
XM6 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* precharge
XM7 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full reset well inside the 1 ns low phase
XM8 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* The set-reset latch hangs off these buffers and never off xa, xb directly. Driven directly, its
* state-dependent load gave the sampler 4 to 18 mV of hysteresis.
XM11 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed high, ya rises early as xa falls
XM12 ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch
XM15 q yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the w=3 pull-up holding q
XM16 qb ya vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls q up once qb falls
XM18 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
XM19 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM20 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwinp inp vss 1.6f
Cwinn inn vss 1.6f
Cwclk clk vss 6.6f
Cwtail tail vss 2.6f
Cwda da vss 2.6f
Cwdb db vss 2.6f
Cwxa xa vss 4.6f
Cwxb xb vss 4.6f
Cwya ya vss 1.6f
Cwyb yb vss 1.6f
Cwq q vss 3.6f
Cwqb qb vss 3.6f
.ends sa

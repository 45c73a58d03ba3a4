* bias: NMOS diode on iref, vbn to every CML tail
.subckt bias iref vbn vdd vss

* pin resistor, in series with the host's current source so it costs no headroom
XR1 iref vbn vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* reference diode, 50 uA = 10 uA/um at l=0.5
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbn decoupling, keeps tail kickback off the shared line
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
Cwiref iref vss 3f
Cwvbn vbn vss 4f
.ends bias

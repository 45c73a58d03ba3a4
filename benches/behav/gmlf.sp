* gmlf: behavioural transconductor and loop filter, series R + C1 with C2 shunt
.subckt gmlf pdp pdn pd_en fll_up fll_dn lf_rst g0 g1 vctrl vbn vdd vss
+ params: force=0.2 span=0.4 offset=0 polarity=1 r=10k c1=20p c2=0.2p

* control levels
ben enable vss V = 0.5*(1 + tanh((V(pd_en) - 0.5*V(vdd))/0.05))
bup up vss V = 0.5*(1 + tanh((V(fll_up) - 0.5*V(vdd))/0.05))
bdown down vss V = 0.5*(1 + tanh((V(fll_dn) - 0.5*V(vdd))/0.05))
breset reset vss V = 0.5*(1 + tanh((V(lf_rst) - 0.5*V(vdd))/0.05))

* gm of 10, 15, 20, 30 uA/V by g1 g0
bgm gm vss V = 10 + 5*0.5*(1 + tanh((V(g0) - 0.5*V(vdd))/0.05))
+ + 10*0.5*(1 + tanh((V(g1) - 0.5*V(vdd))/0.05))
+ + 5*0.25*(1 + tanh((V(g0) - 0.5*V(vdd))/0.05))*(1 + tanh((V(g1) - 0.5*V(vdd))/0.05))

* a positive detector output lowers vctrl; with no input selected the output is held off
bin in vss V = V(enable)*(-{polarity}*V(pdp, pdn) + {offset}) + {force}*(V(up) - V(down))
bout vss vctrl I = 1e-6*V(gm)*{span}*tanh(V(in)/{span})
+ + V(reset)*1e-3*(0.5*V(vdd) - V(vctrl))

* loop filter
rzero vctrl zero {r}
cone zero vss {c1}
ctwo vctrl vss {c2}
.ends gmlf

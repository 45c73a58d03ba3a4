* pd: behavioural charge-sampling phase detector
.subckt pd dinp dinn s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1
+ pdp pdn vbn vdd vss params: width=250p sharp=0.02

* pulse generator: data XOR data delayed by W
* W is a fixed line here, so vctrl and the band pins are unused.
bdata data vss V = V(dinp, dinn)
rsource data near 50
tline near vss far vss z0=50 td={width} rel=10
rload far vss 50
bxor xor vss V = 0.5*(1 - tanh(V(data)/0.03)*tanh(2*V(far)/0.03))
rxor xor pulse 1k
cxor pulse vss 10f

* windows from S2 and S4, b = 0, 90, 180, 270 degrees
bwin0 win0 vss V = 0.25*(1 - tanh(V(s4p, s4n)/{sharp}))*(1 - tanh(V(s2p, s2n)/{sharp}))
bwin1 win1 vss V = 0.25*(1 + tanh(V(s2p, s2n)/{sharp}))*(1 - tanh(V(s4p, s4n)/{sharp}))
bwin2 win2 vss V = 0.25*(1 + tanh(V(s4p, s4n)/{sharp}))*(1 + tanh(V(s2p, s2n)/{sharp}))
bwin3 win3 vss V = 0.25*(1 - tanh(V(s2p, s2n)/{sharp}))*(1 + tanh(V(s4p, s4n)/{sharp}))

* R_D from rd1 rd0: 1.5, 2, 2.5, 3 kohm a leg
bconductance gate vss V = V(pulse)/(1500 + 500*(0.5*(1 + tanh((V(rd0) - 0.5*V(vdd))/0.05))
+ + 2*0.5*(1 + tanh((V(rd1) - 0.5*V(vdd))/0.05))))

* four gated paths sampling S1, S3, -S1, -S3 onto C_S
bpathp vss pdp I = V(gate)*(V(win0)*(V(s1p) - V(pdp)) + V(win1)*(V(s3p) - V(pdp))
+ + V(win2)*(V(s1n) - V(pdp)) + V(win3)*(V(s3n) - V(pdp)))
bpathn vss pdn I = V(gate)*(V(win0)*(V(s1n) - V(pdn)) + V(win1)*(V(s3n) - V(pdn))
+ + V(win2)*(V(s1p) - V(pdn)) + V(win3)*(V(s3p) - V(pdn)))

* C_S from cs1 cs0: 75, 100, 125, 150 fF differential, as twice that a leg
cbasep pdp vss 150f
cbasen pdn vss 150f
scs0p pdp x0p cs0 vss pd_switch
scs0n pdn x0n cs0 vss pd_switch
cx0p x0p vss 50f
cx0n x0n vss 50f
scs1p pdp x1p cs1 vss pd_switch
scs1n pdn x1n cs1 vss pd_switch
cx1p x1p vss 100f
cx1n x1n vss 100f
.model pd_switch sw vt=0.9 vh=0.1 ron=10 roff=1e12

* common mode of C_S pulled weakly to the ring's, so the held nodes have a DC path
bcommonp vss pdp I = (0.5*(V(s1p) + V(s1n)) - V(pdp))*1e-9
bcommonn vss pdn I = (0.5*(V(s1p) + V(s1n)) - V(pdn))*1e-9
.ends pd

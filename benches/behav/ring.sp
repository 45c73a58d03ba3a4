* ring: behavioural VCO, a quadrature oscillator giving the four stage phases
.subckt ring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
+ params: fcentre=500e6 fstep=25e6 kvco=200e6 vmid=0.9 amplitude=0.3 cm=1.2

* band code, 8 is the centre band
bband band vss V = 0.5*(1 + tanh((V(b0) - 0.5*V(vdd))/0.05)) + 1*(1 + tanh((V(b1) - 0.5*V(vdd))/0.05))
+ + 2*(1 + tanh((V(b2) - 0.5*V(vdd))/0.05)) + 4*(1 + tanh((V(b3) - 0.5*V(vdd))/0.05))

* angular frequency in Grad/s
bomega omega vss V = 6.2831853e-9*max({fcentre} + {fstep}*(V(band) - 8) + {kvco}*(V(vctrl) - {vmid}), 50e6)

* x = cos(theta), y = sin(theta); the radial term holds the amplitude at 1
cx x vss 1p
cy y vss 1p
bx vss x I = 1e-3*V(omega)*(-V(y) + 0.5*(1 - V(x)*V(x) - V(y)*V(y))*V(x))
by vss y I = 1e-3*V(omega)*(V(x) + 0.5*(1 - V(x)*V(x) - V(y)*V(y))*V(y))

* stage k crosses zero rising at (k - 1)*45 degrees
bs1p s1p vss V = {cm} + 0.5*{amplitude}*V(y)
bs1n s1n vss V = {cm} - 0.5*{amplitude}*V(y)
bs2p s2p vss V = {cm} + 0.5*{amplitude}*0.70710678*(V(y) - V(x))
bs2n s2n vss V = {cm} - 0.5*{amplitude}*0.70710678*(V(y) - V(x))
bs3p s3p vss V = {cm} - 0.5*{amplitude}*V(x)
bs3n s3n vss V = {cm} + 0.5*{amplitude}*V(x)
bs4p s4p vss V = {cm} - 0.5*{amplitude}*0.70710678*(V(x) + V(y))
bs4n s4n vss V = {cm} + 0.5*{amplitude}*0.70710678*(V(x) + V(y))
.ends ring

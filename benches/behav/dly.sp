* dly: behavioural delay line, six binary-weighted ideal delays picked by c0..c5
.subckt dly inp inn c0 c1 c2 c3 c4 c5 outp outn vbn vdd vss params: step=10p swing=0.3 fpole=6e9 cm=1.4

bin a0 vss V = V(inp, inn)
xbit0 a0 c0 a1 vdd vss dly_bit delay={step}
xbit1 a1 c1 a2 vdd vss dly_bit delay={2*step}
xbit2 a2 c2 a3 vdd vss dly_bit delay={4*step}
xbit3 a3 c3 a4 vdd vss dly_bit delay={8*step}
xbit4 a4 c4 a5 vdd vss dly_bit delay={16*step}
xbit5 a5 c5 a6 vdd vss dly_bit delay={32*step}

* fixed part: one pole and a limiter
rfixed a6 slow 1k
cfixed slow vss {1/(6.2831853*1k*fpole)}
blimit limited vss V = {swing}*tanh(3*V(slow)/{swing})

boutp outp vss V = {cm} + 0.5*V(limited)
boutn outn vss V = {cm} - 0.5*V(limited)
.ends dly

* one bit: a matched ideal line of the bit's delay, or a bypass
.subckt dly_bit in select out vdd vss params: delay=10p
rsource in near 50
tline near vss far vss z0=50 td={delay} rel=10
rload far vss 50
bout out vss V = 2*V(far)*0.5*(1 + tanh((V(select) - 0.5*V(vdd))/0.05))
+ + V(in)*0.5*(1 - tanh((V(select) - 0.5*V(vdd))/0.05))
.ends dly_bit

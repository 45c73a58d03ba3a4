* lim: behavioural limiter, two tanh stages with one pole each
.subckt lim inp inn outp outn vbn vdd vss params: gain=2.5 swing=0.3 fpole=3e9 cm=1.4

bfirst first vss V = {swing}*tanh({gain}*V(inp, inn)/{swing})
rfirst first one 1k
cfirst one vss {1/(6.2831853*1k*fpole)}

bsecond second vss V = {swing}*tanh({gain}*V(one)/{swing})
rsecond second two 1k
csecond two vss {1/(6.2831853*1k*fpole)}

boutp outp vss V = {cm} + 0.5*V(two)
boutn outn vss V = {cm} - 0.5*V(two)
.ends lim

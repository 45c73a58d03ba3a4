* ctle: behavioural equaliser, one zero and three poles, soft limits
.subckt ctle inp inn outp outn vbn vdd vss params: fzero=250e6 fpole0=2.2e9 fpole=3e9 gain1=0.35 gain2=2 swing=0.5 cm=1.4

* first stage: zero at fzero, pole at fpole0
bin in vss V = V(inp, inn)
chigh in high {1/(6.2831853*1k*fpole0)}
rhigh high vss 1k
bfirst first vss V = {swing}*tanh({gain1}*(V(in) + ({fpole0/fzero - 1})*V(high))/{swing})
rfirst first one 1k
cfirst one vss {1/(6.2831853*1k*fpole)}

* second stage
bsecond second vss V = {swing}*tanh({gain2}*V(one)/{swing})
rsecond second two 1k
csecond two vss {1/(6.2831853*1k*fpole)}

boutp outp vss V = {cm} + 0.5*V(two)
boutn outn vss V = {cm} - 0.5*V(two)
.ends ctle

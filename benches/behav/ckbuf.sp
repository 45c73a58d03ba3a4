* ckbuf: behavioural CML to CMOS clock buffer with a fixed delay
.subckt ckbuf inp inn ck ckb vbn vdd vss params: delay=120p edge=15p

bin in vss V = V(inp, inn)
rsource in near 50
tline near vss far vss z0=50 td={delay} rel=10
rload far vss 50

bck fast vss V = V(vdd)*0.5*(1 + tanh(2*V(far)/0.01))
bckb fastb vss V = V(vdd)*0.5*(1 - tanh(2*V(far)/0.01))
rck fast ck 1k
cck ck vss {edge/1k}
rckb fastb ckb 1k
cckb ckb vss {edge/1k}
.ends ckbuf

* chan_link stand-in: matched RC low-pass per leg, AC coupling, aggressor ignored
.subckt chan_link vtxp vtxn vrxp vrxn atxp atxn params: fpole=215e6 loss=0.85

* far-end loads
rtxp vtxp 0 50
rtxn vtxn 0 50
ratxp atxp 0 50
ratxn atxn 0 50

* one pole a leg, re-driven through 50 ohm and 100 nF
elowp inp 0 vtxp 0 1
rlowp inp lowp 1k
clowp lowp 0 {1/(6.2831853*1k*fpole)}
eoutp outp 0 lowp 0 {2*loss}
routp outp acp 50
cacp acp vrxp 100n
elown inn 0 vtxn 0 1
rlown inn lown 1k
clown lown 0 {1/(6.2831853*1k*fpole)}
eoutn outn 0 lown 0 {2*loss}
routn outn acn 50
cacn acn vrxn 100n
.ends chan_link

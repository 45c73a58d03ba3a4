* sa: behavioural sampler, holds its input at clk rising and keeps the decision until the next
.subckt sa inp inn clk q qb vdd vss params: aperture=30p

* clock seen by the sampling switch
bclk clock vss V = V(clk)
rsource clock near 50
tline near vss far vss z0=50 td={aperture} rel=10
rload far vss 50

* track while the clock is low
btrack vss held I = 5m*0.5*(1 - tanh((2*V(far) - 0.5*V(vdd))/0.05))*(V(inp, inn) - V(held))
cheld held vss 10f
rheld held vss 1e12

* decide while the clock is high, hold while low
blatch vss latch I = 5m*0.5*(1 + tanh((2*V(far) - 0.5*V(vdd))/0.05))
+ *(V(vdd)*0.5*(1 + tanh(V(held)/2m)) - V(latch))
clatch latch vss 10f
rlatch latch vss 1e12

bq fastq vss V = V(vdd)*0.5*(1 + tanh((V(latch) - 0.5*V(vdd))/0.05))
bqb fastqb vss V = V(vdd)*0.5*(1 - tanh((V(latch) - 0.5*V(vdd))/0.05))
rq fastq q 1k
cq q vss 10f
rqb fastqb qb 1k
cqb qb vss 10f
.ends sa

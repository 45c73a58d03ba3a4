* bias: behavioural reference, vbn follows the iref diode
.subckt bias iref vbn vdd vss
rdiode iref vss 10k
evbn vbn vss iref vss 1
.ends bias

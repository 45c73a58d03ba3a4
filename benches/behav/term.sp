* term: behavioural termination, 2 x 50 ohm to a centre tap at 0.67 VDD
.subckt term padp padn vdd vss
rp padp tap 50
rn padn tap 50

* centre tap
rtop vdd tap 8.2k
rbottom tap vss 16.6k
ctap tap vss 20p

* pad, ESD and CTLE input
cpadp padp vss 200f
cpadn padn vss 200f
.ends term

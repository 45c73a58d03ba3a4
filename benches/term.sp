* term: differential return loss at the pads, term loaded by the ctle
Vdd vdd 0 {vdd}
Iref vdd iref dc 50u

Xterm padp padn vdd 0 term
Xbias iref vbn vdd 0 bias
Xctle padp padn eqp eqn vbn vdd 0 ctle
Xlim eqp eqn dp dn vbn vdd 0 lim

* ctle to lim wire, lim to four samplers and the delay line
Cweqp eqp 0 7f
Cweqn eqn 0 7f
Cwdp dp 0 29f
Cwdn dn 0 29f

* samplers held in precharge, delay line at code 0
Xsa0 dp dn 0 d0 d0b vdd 0 sa
Xsa1 dp dn 0 d1 d1b vdd 0 sa
Xsa2 dp dn 0 d2 d2b vdd 0 sa
Xsa3 dp dn 0 d3 d3b vdd 0 sa
Xdly dp dn 0 0 0 0 0 0 dlp dln vbn vdd 0 dly
Cdlp dlp 0 19f
Cdln dln 0 19f

* floating test current, so the pads see no common-mode drive
Itest padn padp dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vcm = v(padp)
let vctle = (v(eqp)+v(eqn))/2
echo "pad_vcm_v = $&vcm"
echo "ctle_vcm_v = $&vctle"
ac dec 40 1e7 1e9
let z = v(padp)-v(padn)
let zr = real(z)
let zi = imag(z)
wrdata zdiff.txt zr zi
let last = length(zr)-1
let rside = zr[0]/2
let y = 1/z
let cside = 2*imag(y[last])/(2*pi*real(frequency[last]))*1e15
echo "rterm_ohm = $&rside"
echo "cpad_ff = $&cside"
.endc
.end

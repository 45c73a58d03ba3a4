* des: behavioural 4:8 deserialiser in XSPICE logic, retiming flops, ring / 2 and a 1:2 on clk250
.subckt des d0 d1 d2 d3 ck0 ck2 ck4 ck6 rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss

ain [d0 d1 d2 d3 ck0 ck2 ck4 ck6 rstb] [d0d d1d d2d d3d ck0d ck2d ck4d ck6d rstbd] des_in

* retime 1.5 UI after each sampling phase
aretime0 d0d ck4d null null r0 null des_flop
aretime1 d1d ck6d null null r1 null des_flop
aretime2 d2d ck0d null null r2 null des_flop
aretime3 d3d ck2d null null r3 null des_flop

* word of four on ck4, and the word before it
aword0 r0 ck4d null null w0 null des_flop
aword1 r1 ck4d null null w1 null des_flop
aword2 r2 ck4d null null w2 null des_flop
aword3 r3 ck4d null null w3 null des_flop
aprevious0 w0 ck4d null null p0 null des_flop
aprevious1 w1 ck4d null null p1 null des_flop
aprevious2 w2 ck4d null null p2 null des_flop
aprevious3 w3 ck4d null null p3 null des_flop

* ring / 2 on ck0, held low while rstb is low
adivide half ck0d null ~rstbd clkd half des_flop

* eight bits launched on clk250 falling, oldest in q0
aout0 p0 ~clkd null null o0 null des_flop
aout1 p1 ~clkd null null o1 null des_flop
aout2 p2 ~clkd null null o2 null des_flop
aout3 p3 ~clkd null null o3 null des_flop
aout4 w0 ~clkd null null o4 null des_flop
aout5 w1 ~clkd null null o5 null des_flop
aout6 w2 ~clkd null null o6 null des_flop
aout7 w3 ~clkd null null o7 null des_flop

aout [o0 o1 o2 o3 o4 o5 o6 o7 clkd] [q0 q1 q2 q3 q4 q5 q6 q7 clk250] des_out

* the bridges' default delays are 1 ns
.model des_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model des_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model des_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.ends des

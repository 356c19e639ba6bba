.subckt slave_line wck en_s turn0 turn1 turn2 turn3 turn4
+ w0 w1 w2 w3 w4 w5 w6 w7 b0
+ b1 strobe vdd vss

* line
xcell0 wck en_s vss out0 ret_a1 ret_a0 ret_b1 ret_b0 vdd turn0 b0 b1 vdd vss dcell0
xcell1 out0 out1 ret_b2 ret_b1 ret_a2 ret_a1 vdd turn1 b0 b1 vdd vss dcell
xcell2 out1 out2 ret_a3 ret_a2 ret_b3 ret_b2 vdd turn2 b0 b1 vdd vss dcell
xcell3 out2 out3 ret_b4 ret_b3 ret_a4 ret_a3 vdd turn3 b0 b1 vdd vss dcell
xcell4 out3 out4 ret_a_dummy ret_a4 ret_b_dummy ret_b4 vdd turn4 b0 b1 vdd vss dcell

* dummy cell beyond the line
* The top code turns cell 4 alone, and the dummy then hands b the later idle edge that every pair's
* first code has. At every other code its turn is low, so it returns the static levels of a line's end.
Ntop1 last_b turn4 vdd vdd pmos_rvt nfin=1 $ static
Ntop2 last_b turn4 vss vss nmos_rvt nfin=1 $ static
Ntop3 top_x turn3 vdd vdd pmos_rvt nfin=2 $ drives the dummy's 16 turn fins within a quiet gap
Ntop4 top last_b top_x vdd pmos_rvt nfin=2 $ drives the dummy's 16 turn fins within a quiet gap
Ntop5 top last_b vss vss nmos_rvt nfin=1 $ static
Ntop6 top turn3 vss vss nmos_rvt nfin=1 $ static
xdummy out4 out_dummy vdd ret_b_dummy vss ret_a_dummy vss top b0 b1 vdd vss dcell
Cw1 last_b vss {wire_factor*cwire}
Cw2 top_x vss {wire_factor*cwire}
Cw3 top vss {wire_factor*cwire}

* interpolator and buffer
xinterp ret_a0 ret_b0 w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss dcei
xbuffer y strobe vdd vss strobe_buf
.ends

.subckt slave_line wck en_s turn0 turn1 turn2 turn3 turn4
+ w0 w1 w2 w3 w4 w5 w6 w7 b0
+ b1 strobe vdd vss

* line
xcell0 wck en_s vss out0 ret_a1 ret_a0 ret_b1 ret_b0 vdd turn0 b0 b1 vdd vss dcell0
xcell1 out0 out1 ret_b2 ret_b1 ret_a2 ret_a1 vdd turn1 b0 b1 vdd vss dcell
xcell2 out1 out2 ret_a3 ret_a2 ret_b3 ret_b2 vdd turn2 b0 b1 vdd vss dcell
xcell3 out2 out3 ret_b4 ret_b3 ret_a4 ret_a3 vdd turn3 b0 b1 vdd vss dcell
xcell4 out3 out4 vdd ret_a4 vss ret_b4 vdd turn4 b0 b1 vdd vss dcell

* interpolator and buffer
xinterp ret_a0 ret_b0 w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss dcei
xbuffer y strobe vdd vss strobe_buf
.ends

.subckt master_line wck en_m hold_m
+ turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8
+ turn9 turn10 turn11 turn12 turn13 turn14 turn15 turn16
+ en0 en1 en2 en3 en4 en5 en6 en7 en8
+ en9 en10 en11 en12 en13 en14 en15 en16
+ w0 w1 w2 w3 w4 w5 w6 w7 b0
+ b1 out vdd vss

* replicas of the slave's code-0 path
* Each replica's load stands in for the strobe's 20 fF and the code register's clock pin (0.70 fF), less
* the next entry gate (0.78 fF), both from the entry_cap bench at ss. A further 2.4 fF comes off because
* the next entry gate is driven by this buffer's edge, which is slower than WCK's and cost each later
* stage 3.2 ps at ss and 0.4 ps at ff with the full load (line bench deck at code 0, replica outputs
* probed). The line bench holds the result with the insertion_match row.
* Their cell 1 has en tied high as in the slave line, so the loads on each replica's taps match the
* slave's own.
xr1cell0 wck en_m hold_m r1out0 r1ret_a1 r1tap_a r1ret_b1 r1tap_b vdd vdd b0 b1 vdd vss dcell0
xr1cell1 r1out0 r1out1 vdd r1ret_b1 vss r1ret_a1 vdd vdd b0 b1 vdd vss dcell
xr1interp r1tap_a r1tap_b vss vss vss vss vss vss vss vss r1y vdd vss dcei
xr1buffer r1y r1out vdd vss strobe_buf
cr1load r1out vss {17.5f*cscale}

xr2cell0 r1out vdd vss r2out0 r2ret_a1 r2tap_a r2ret_b1 r2tap_b vdd vdd b0 b1 vdd vss dcell0
xr2cell1 r2out0 r2out1 vdd r2ret_b1 vss r2ret_a1 vdd vdd b0 b1 vdd vss dcell
xr2interp r2tap_a r2tap_b vss vss vss vss vss vss vss vss r2y vdd vss dcei
xr2buffer r2y r2out vdd vss strobe_buf
cr2load r2out vss {17.5f*cscale}

xr3cell0 r2out vdd vss r3out0 r3ret_a1 r3tap_a r3ret_b1 r3tap_b vdd vdd b0 b1 vdd vss dcell0
xr3cell1 r3out0 r3out1 vdd r3ret_b1 vss r3ret_a1 vdd vdd b0 b1 vdd vss dcell
xr3interp r3tap_a r3tap_b vss vss vss vss vss vss vss vss r3y vdd vss dcei
xr3buffer r3y r3out vdd vss strobe_buf
cr3load r3out vss {17.5f*cscale}

* line
xcell0 r3out vdd vss out0 ret_a1 ret_a0 ret_b1 ret_b0 en0 turn0 b0 b1 vdd vss dcell0
xcell1 out0 out1 ret_b2 ret_b1 ret_a2 ret_a1 en1 turn1 b0 b1 vdd vss dcell
xcell2 out1 out2 ret_a3 ret_a2 ret_b3 ret_b2 en2 turn2 b0 b1 vdd vss dcell
xcell3 out2 out3 ret_b4 ret_b3 ret_a4 ret_a3 en3 turn3 b0 b1 vdd vss dcell
xcell4 out3 out4 ret_a5 ret_a4 ret_b5 ret_b4 en4 turn4 b0 b1 vdd vss dcell
xcell5 out4 out5 ret_b6 ret_b5 ret_a6 ret_a5 en5 turn5 b0 b1 vdd vss dcell
xcell6 out5 out6 ret_a7 ret_a6 ret_b7 ret_b6 en6 turn6 b0 b1 vdd vss dcell
xcell7 out6 out7 ret_b8 ret_b7 ret_a8 ret_a7 en7 turn7 b0 b1 vdd vss dcell
xcell8 out7 out8 ret_a9 ret_a8 ret_b9 ret_b8 en8 turn8 b0 b1 vdd vss dcell
xcell9 out8 out9 ret_b10 ret_b9 ret_a10 ret_a9 en9 turn9 b0 b1 vdd vss dcell
xcell10 out9 out10 ret_a11 ret_a10 ret_b11 ret_b10 en10 turn10 b0 b1 vdd vss dcell
xcell11 out10 out11 ret_b12 ret_b11 ret_a12 ret_a11 en11 turn11 b0 b1 vdd vss dcell
xcell12 out11 out12 ret_a13 ret_a12 ret_b13 ret_b12 en12 turn12 b0 b1 vdd vss dcell
xcell13 out12 out13 ret_b14 ret_b13 ret_a14 ret_a13 en13 turn13 b0 b1 vdd vss dcell
xcell14 out13 out14 ret_a15 ret_a14 ret_b15 ret_b14 en14 turn14 b0 b1 vdd vss dcell
xcell15 out14 out15 ret_b16 ret_b15 ret_a16 ret_a15 en15 turn15 b0 b1 vdd vss dcell
xcell16 out15 out16 ret_a_dummy ret_a16 ret_b_dummy ret_b16 en16 turn16 b0 b1 vdd vss dcell

* dummy cell beyond the line
* The top code turns cell 16 alone, and the dummy then hands b the later idle edge that every pair's
* first code has. At every other code its turn is low, so it returns the static levels of a line's end.
Ntop1 last_b turn16 vdd vdd pmos_rvt nfin=1 $ static
Ntop2 last_b turn16 vss vss nmos_rvt nfin=1 $ static
Ntop3 top_x turn15 vdd vdd pmos_rvt nfin=2 $ drives the dummy's 16 turn fins within a quiet gap
Ntop4 top last_b top_x vdd pmos_rvt nfin=2 $ drives the dummy's 16 turn fins within a quiet gap
Ntop5 top last_b vss vss nmos_rvt nfin=1 $ static
Ntop6 top turn15 vss vss nmos_rvt nfin=1 $ static
xdummy out16 out_dummy vdd ret_b_dummy vss ret_a_dummy vss top b0 b1 vdd vss dcell
Cw1 last_b vss {wire_factor*cwire}
Cw2 top_x vss {wire_factor*cwire}
Cw3 top vss {wire_factor*cwire}

* interpolator and buffer
xinterp ret_a0 ret_b0 w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss dcei
xbuffer y out vdd vss strobe_buf
cload out vss {20f*cscale} $ same load as the strobe
.ends

* interpolator on a five-cell coarse line stepped as the master line steps it
* Codes 0 to 32, one WCK cycle a code after a settling cycle at code 0, cross four pairs, both kinds of
* pair boundary (7 to 8 and 23 to 24 from an even pair to an odd one, 15 to 16 from odd to even) and the
* step into the top code. The model's run stops at code 24. The turn, enable and weight bits follow
* codes.steering, so the enables follow the farthest tap as in the master line. The first code of each
* pair and the top code are held one more cycle and read in the second. Each change falls in the quiet
* gap that strobe_dll.interp finds in a probe run of the same deck at code 0 and at the last pair's first
* code, drawn on a straight line for the pairs between them.
Vdd vdd 0 {vdd}
Vss vss 0 0

* WCK reaches cell 0 through a strobe buffer and its 17.5 fF, as the last replica's output does in the
* master line, so cell 0 sees the edge it sees there; the bench times every edge from wck, cell 0's input
Vwck wck_src 0 $wck
Rwck wck_src wck_in {200*rscale}
Xdrive wck_in wck vdd vss strobe_buf
Cdrive wck vss {17.5f*cscale}
Vband0 band0_src 0 $band0
Rband0 band0_src band0 {200*rscale}
Vband1 band1_src 0 $band1
Rband1 band1_src band1 {200*rscale}

* turn, enable and weight bits, each through 200 ohm
$codes

* coarse line wired as the master line's first five cells; its fifth cell turns from code 24 on, and at the
* top code its idle input comes from a dummy cell as at the master line's top code
X0 wck vdd vss f0 ca1 tap_a cb1 tap_b e0 t0 band0 band1 vdd vss dcell0
X1 f0 f1 cb2 cb1 ca2 ca1 e1 t1 band0 band1 vdd vss dcell
X2 f1 f2 ca3 ca2 cb3 cb2 e2 t2 band0 band1 vdd vss dcell
X3 f2 f3 cb4 cb3 ca4 ca3 e3 t3 band0 band1 vdd vss dcell
X4 f3 f4 ca_dummy ca4 cb_dummy cb4 e4 t4 band0 band1 vdd vss dcell

* dummy cell and its turn, as at the end of the master line
Ntop1 last_b t4 vdd vdd pmos_rvt nfin=1
Ntop2 last_b t4 vss vss nmos_rvt nfin=1
Ntop3 top_x t3 vdd vdd pmos_rvt nfin=2
Ntop4 top last_b top_x vdd pmos_rvt nfin=2
Ntop5 top last_b vss vss nmos_rvt nfin=1
Ntop6 top t3 vss vss nmos_rvt nfin=1
Xdummy f4 f_dummy vdd cb_dummy vss ca_dummy vss top band0 band1 vdd vss dcell
Cw1 last_b vss {wire_factor*cwire}
Cw2 top_x vss {wire_factor*cwire}
Cw3 top vss {wire_factor*cwire}

* interpolator and strobe buffer with the strobe load
Xi tap_a tap_b w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss dcei
Xb y out vdd vss strobe_buf
Cload out vss {20f*cscale}

* uic skips the operating point, which fails at ff -40 C (the models return NaN there); the settling
* cycle lets every node settle before the first measured edge.
.option klu
.tran 1p $stop 0 $step uic
$control

* master path held at codes about lock with WCK running, loaded as in the loop
Vdd vdd 0 PWL(0 0 40p {vdd})
Vss vss 0 0

Vwck wck_src 0 $wck
Rwck wck_src wck {200*rscale}
Vgate gate_src 0 {vdd}
Rgate gate_src gate {200*rscale}
Vband0 b0 0 $band0
Vband1 b1 0 $band1

* code bits
$codes

* master path and detector
Xmaster wck gate vss $master_bits b0 b1 out vdd vss master_line
Xfeedback out fb vdd vss ckbuf
Xreference wck ref vdd vss ckbuf
Xdetector ref fb wck vss up vdd vss bbpd
Cup up vss {1f*cscale}

* the divider runs out of reset from the start, so its clock pin loads wck as in tracking
Vreset rst_n 0 {vdd}
Xdivider wck rst_n vss vss uclk en_m hold_m en_s sel ld vdd vss div8

* the slave's first two cells, which are all of its load on wck
Xslave wck gate vss slave_out0 slave_ret_a1 slave_tap_a slave_ret_b1 slave_tap_b vdd vdd b0 b1 vdd vss dcell0
Xslave1 slave_out0 slave_out1 vdd slave_ret_b1 vss slave_ret_a1 vdd vdd b0 b1 vdd vss dcell

.option method=trap klu
.tran 1p $stop 0 $step uic
$control

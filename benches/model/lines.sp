Vdd vdd 0 PWL(0 0 40p {vdd})
Vss vss 0 0

Vwck wck_src 0 $wck
Rwck wck_src wck {200*rscale}
Vgate gate_src 0 $gate
Rgate gate_src gate {200*rscale}
Vband0 b0 0 $band0
Vband1 b1 0 $band1

* code bits, still while an edge is in a line
$codes

* master path, with both detector buffers and the detector as their load
Xmaster wck gate vss $master_bits b0 b1 out vdd vss master_line
Xfeedback out fb vdd vss ckbuf
Xreference wck ref vdd vss ckbuf
Xdetector ref fb wck vss up vdd vss bbpd
Cup up vss {1f*cscale}

* slave path, with a ckbuf standing in for the code register's clock pin
Xslave wck gate $slave_bits b0 b1 strobe vdd vss slave_line
Cstrobe strobe vss {20f*cscale}
Xregister strobe register_clock vdd vss ckbuf

* uic, because the operating point of the whole master path does not converge
.option method=trap klu
.tran 1p $stop 0 1p uic
$control

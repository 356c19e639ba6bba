* slave launched at the end codes of every interpolator pair
Vdd vdd 0 PWL(0 0 40p {vdd})
Vss vss 0 0

Vwck wck_src 0 $wck
Rwck wck_src wck {200*rscale}
Vgate gate_src 0 $gate
Rgate gate_src gate {200*rscale}
Vband0 b0 0 $band0
Vband1 b1 0 $band1

* code bits, still while an edge is in the line
$codes

* the other loads on wck: the master's first replica cells, the reference buffer and the detector
* The rest of the master path hangs off the first replica's output and would only cost time here.
Xentry wck gate vss entry_out0 entry_ret_a1 entry_tap_a entry_ret_b1 entry_tap_b vdd vdd b0 b1 vdd vss dcell0
Xentry1 entry_out0 entry_out1 vdd entry_ret_b1 vss entry_ret_a1 vdd vdd b0 b1 vdd vss dcell
Xreference wck ref vdd vss ckbuf
Xdetector ref vss wck vss up vdd vss bbpd
Cup up vss {1f*cscale}

* slave path, with a ckbuf standing in for the code register's clock pin
Xslave wck gate $slave_bits b0 b1 strobe vdd vss slave_line
Cstrobe strobe vss {20f*cscale}
Xregister strobe register_clock vdd vss ckbuf

.option method=trap klu
.tran 1p $stop 0 1p uic
$control

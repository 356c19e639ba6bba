* master path at one code, running and then launching one edge through the entry gate after an idle
Vdd vdd 0 PWL(0 0 40p {vdd})
Vss vss 0 0

Vwck wck_src 0 $wck
Rwck wck_src wck {200*rscale}
Vgate gate_src 0 $gate
Rgate gate_src gate {200*rscale}
Vband0 b0 0 $band0
Vband1 b1 0 $band1

* code bits
$codes

* master path
Xmaster wck gate vss $master_bits b0 b1 out vdd vss master_line
Xfeedback out fb vdd vss ckbuf

.option method=trap klu
.tran 1p $stop 0 $step uic
$control

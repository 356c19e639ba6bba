Vdd vdd 0 PWL(0 0 40p {vdd})
Vss vss 0 0
Vwck wck_src 0 PULSE($start $end $first 18p 18p $width $period)
Rwck wck_src wck {200*rscale}
Vgate gate_src 0 $gate
Rgate gate_src gate {200*rscale}
Vband0 b0 0 $band0
Vband1 b1 0 $band1

* codes, ideal because they are still while an edge is in the lines
$codes

* master path and detector
* The bench flattens Xmaster, Xfeedback, Xreference and Xslave and gives each of their transistors its own
* threshold offset. In the quarter runs it leaves out the master cells beyond the farthest tap, which are
* disabled and hold their levels, and ties the farthest tap's rti and rpi as the last cell's are.
* The detector's retiming clock is held low. That moved Dm by less than 0.01 ps at tt, and clocking it
* cost a third of the run time.
Xmaster wck gate vss $master_codes b0 b1 out vdd vss master_line
Xfeedback out fb vdd vss ckbuf
Xreference wck ref vdd vss ckbuf
Xdetector ref fb vss vss up vdd vss bbpd

* slave path, with a ckbuf standing in for the code register clock pin
Xslave wck gate $slave_codes b0 b1 strobe vdd vss slave_line
Cstrobe strobe vss {20f*cscale}
Xregister strobe register_clock vdd vss ckbuf

* uic skips the operating point, which does not converge on the master path. The supply ramps up in the
* lead time instead.
.option method=trap klu
.tran 1p $stop 0 $ceiling uic

* The run ends once fb has made its last measured edge after that edge's window opens, since nothing later
* is read.
.control
save $probes
stop when v(fb) $sense $fb_level when time > $window
run
wrdata edges.txt $probes
echo "run ended"
.endc

* acquisition decisions of the master path and detector
* The script that runs this deck appends either the divider or an entry gate source, then the master code
* and band sources, the transient and the probes.

Vdd vdd 0 PWL(0 0 40p {vdd})
Rwck wck_source wck {200*rscale}
Cwck wck 0 {wire_factor*cwire}

* master path and its feedback buffer
xmaster wck en_m hold_m
+ mturn0 mturn1 mturn2 mturn3 mturn4 mturn5 mturn6 mturn7 mturn8
+ mturn9 mturn10 mturn11 mturn12 mturn13 mturn14 mturn15 mturn16
+ men0 men1 men2 men3 men4 men5 men6 men7 men8
+ men9 men10 men11 men12 men13 men14 men15 men16
+ mw0 mw1 mw2 mw3 mw4 mw5 mw6 mw7 b0
+ b1 master_out vdd 0 master_line
xfeedback master_out fb vdd 0 ckbuf

* reference buffer and detector
xreference wck ref vdd 0 ckbuf
xdetector ref fb wck sel up vdd 0 bbpd
Cup up 0 {1f*cscale}

* slave entry cell, the other load on wck and the load on en_s
xslave_entry wck en_s 0 slave_out0 vdd slave_ret_a0 vdd slave_ret_b0 vdd vdd b0 b1 vdd 0 dcell0
* Gate loads of the slave's cell 1 and interpolator on the entry cell's outputs. Left bare, these were the
* fastest nodes in the deck and the 2 ps step failed just after WCK fell at ff.
Nout0_p vdd slave_out0 vdd vdd pmos_slvt nfin=10
Nout0_n 0 slave_out0 0 0 nmos_slvt nfin=17
Nret_a0_p vdd slave_ret_a0 vdd vdd pmos_slvt nfin=38
Nret_a0_n 0 slave_ret_a0 0 0 nmos_slvt nfin=38
Nret_b0_p vdd slave_ret_b0 vdd vdd pmos_slvt nfin=38
Nret_b0_n 0 slave_ret_b0 0 0 nmos_slvt nfin=38

.option method=trap klu
* A minbreak longer than the 18 ps source edges keeps the sources from setting breakpoints. After each one
* ngspice restarted at a tenth of the step in first order, and at ff the 2 ps step then failed on a fast
* return edge in the line a few ps after a corner. The sources are still exact at every time point.
.option minbreak=20e-12

* slave line stepped code by code from code 0 to its top code 32
* Every cell stays enabled, as in the slave line. The first code of each pair and the top code, whose idle
* input moves to the dummy cell, are held one more cycle and read in the second. The deck has no probe
* run of its own. Each change falls in the quiet gap of the master-style deck's probe in the same band,
* moved earlier by the strobe buffer that the master-style deck has in front of cell 0.
Vdd vdd 0 {vdd}
Vss vss 0 0

Vwck wck_src 0 $wck
Rwck wck_src wck {200*rscale}
Vgate gate 0 {vdd}
Vband0 band0_src 0 $band0
Rband0 band0_src band0 {200*rscale}
Vband1 band1_src 0 $band1
Rband1 band1_src band1 {200*rscale}

* turn and weight bits, each through 200 ohm
$codes

* The master's entry cells, the reference buffer and the detector also hang on wck in the product. They
* are left out: with them the steps at ss in band 0 moved by 0.01 ps at most, and they cost a quarter of the
* run.

* slave line with its strobe load and a ckbuf standing in for the code register's clock pin
Xslave wck gate t0 t1 t2 t3 t4 w0 w1 w2 w3 w4 w5 w6 w7 band0 band1 out vdd vss slave_line
Cstrobe out vss {20f*cscale}
Xregister out register_clock vdd vss ckbuf

* uic skips the operating point, which fails at ff -40 C (the models return NaN there); the settling
* cycle lets every node settle before the first measured edge.
.option klu
.tran 1p $stop 0 $step uic
$control

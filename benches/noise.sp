* slave line at its lock code with charge kicks on the nodes of its path
* The bench fills in WCK, the band and code levels, the kicks and the run's end. The kicked run and the
* kick-free run carry the same kick sources, at zero charge in the kick-free run, so that the two share
* their breakpoints. To run it by hand, put in a lock code's bits (strobe_dll.codes.steering) and one
* kick, for example
*   Ikick0 0 xslave.y PWL(0 0 1.3n 0 1.301n 60u 1.302n 0)
Vdd vdd 0 {vdd}
Vss vss 0 0

* The WCK source and its 200 ohm are the PHY's, so their noise is not added strobe jitter and the noise
* decks leave them out.
Vwck wck_src 0 PULSE(0 {vdd} $first 18p 18p $width $period)
Rwck wck_src wck {200*rscale}
Cw1 wck vss {wire_factor*cwire}

* slave line in its band at the lock code, with its strobe load and a ckbuf for the code register's clock pin
Xslave wck vdd $controls $band strobe vdd vss slave_line
Cstrobe strobe vss {20f*cscale}
Xregister strobe register_clock vdd vss ckbuf
Cw2 register_clock vss {wire_factor*cwire}

* charge kicks
$kicks

* uic skips the operating point, which fails at ff -40 C; the first cycle settles the line. A 6 ps step
* ceiling stopped at the uic start, and 3 ps stopped a kick-free run at ff with its kick breakpoints.
.option method=trap klu
.tran 1p $stop 0 2.5p uic
.control
run
wrdata waves.txt $probes
echo "run ended"
.endc

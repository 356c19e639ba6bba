.subckt ckbuf in out vdd vss
Np1 mid in vdd vdd pmos_slvt nfin=4
Nn1 mid in vss vss nmos_slvt nfin=6 $ p:n of 4:6 keeps the delay flat against input slew
Np2 out mid vdd vdd pmos_slvt nfin=6 $ drives one bbpd input pin
Nn2 out mid vss vss nmos_slvt nfin=6
Cw1 mid vss {wire_factor*cwire}
Cw2 out vss {wire_factor*cwire}
.ends

.subckt strobe_buf in out vdd vss
Np out in vdd vdd pmos_slvt nfin=16 $ 20 fF in about 14 ps at tt; more fins load the interpolator output
Nn out in vss vss nmos_slvt nfin=14 $ evens rise and fall into 20 fF
Cw1 out vss {wire_factor*cwire}
.ends

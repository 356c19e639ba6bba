.subckt strobe_buf in out vdd vss
Np out in vdd vdd pmos_slvt nfin=16 $ 20 fF in about 14 ps at tt; more fins load the interpolator output
Nn out in vss vss nmos_slvt nfin=15 $ the extra fin offsets the slower rising edge of the interpolator output
Cw1 out vss {wire_factor*cwire}
.ends

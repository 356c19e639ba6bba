* strobe buffer into the strobe load
Vdd vdd 0 {vdd}
Vin src 0 pulse(0 {vdd} 50p 15p 15p {0.5/fwck-15p} {1/fwck})
Rs src in0 {200*rscale}

* interpolator output stage stand-in
Np1 in in0 vdd vdd pmos_slvt nfin=4
Nn1 in in0 0 0 nmos_slvt nfin=4
Cw1 in 0 {wire_factor*cwire}

xbuf in out vdd 0 strobe_buf
Cl out 0 {20f*cscale}

.tran 1p {3/fwck} 0 1p
.meas tran rise trig v(in) val={vdd/2} fall=2 targ v(out) val={vdd/2} rise=2
.meas tran fall trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} fall=2
.meas tran delay_ps param='max(rise, fall)*1e12'
.end

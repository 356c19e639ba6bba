
* logic outputs: reset released in the low half of the first cycle, acquisition from the start
Vreset reset_source 0 PWL(0 0 {1/fwck} 0 {1/fwck+18p} {vdd})
Rreset reset_source rst_n {200*rscale}
Creset rst_n 0 {wire_factor*cwire}
Vacq acq_source 0 {vdd}
Racq acq_source acq {200*rscale}
Cacq acq 0 {wire_factor*cwire}
Vstby stby_source 0 0
Rstby stby_source stby {200*rscale}
Cstby stby 0 {wire_factor*cwire}

* divider
xdivider wck rst_n stby acq uclk en_m hold_m en_s sel ld vdd 0 div8

* code register load gate and logic clock pin
Nldp ld_load ld vdd vdd pmos_lvt nfin=1
Nldn ld_load ld 0 0 nmos_lvt nfin=1
Cld_load ld_load 0 {wire_factor*cwire}
Cuclk uclk 0 {1f*cscale}

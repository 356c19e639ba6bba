
* entry gate driven from the bench in place of the divider, which is not in this deck
* Its clock input inverter stays as a load on wck.
Rgate gate_source en_m {200*rscale}
Vhold hold_m 0 0
Ven_s en_s 0 {vdd}
Vsel sel 0 0
Np_divider_clock divider_clock wck vdd vdd pmos_lvt nfin=3
Nn_divider_clock divider_clock wck 0 0 nmos_lvt nfin=3
Cdivider_clock divider_clock 0 {wire_factor*cwire}

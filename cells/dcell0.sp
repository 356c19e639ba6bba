.subckt dcell0 wck en_g hold out rti rto rpi rpo en turn b0 b1 vdd vss
* entry gate
Nhp hold_b hold vdd vdd pmos_slvt nfin=2 $ static in tracking
Nhn hold_b hold vss vss nmos_slvt nfin=2 $ static in tracking
Nep1 x wck vdd vdd pmos_slvt nfin=6 $ short code-0 tap
Nep2 x en_g vdd vdd pmos_slvt nfin=6 $ short code-0 tap
Nen1 x wck ex vss nmos_slvt nfin=8 $ short code-0 tap
Nen2 ex en_g vss vss nmos_slvt nfin=8 $ short code-0 tap
Ngp1 in x vdd vdd pmos_slvt nfin=8 $ drives the forward and turn nands
Ngp2 in hold_b vdd vdd pmos_slvt nfin=8 $ drives the forward and turn nands
Ngn1 in x gx vss nmos_slvt nfin=10 $ drives the forward and turn nands
Ngn2 gx hold_b vss vss nmos_slvt nfin=10 $ drives the forward and turn nands

* forward nand
Nfp1 out in vdd vdd pmos_slvt nfin=4 $ as in dcell
Nfp2 out en vdd vdd pmos_slvt nfin=4 $ as in dcell
Nfn1 out en fx vss nmos_slvt nfin=7 $ as in dcell
Nfn2 fx in vss vss nmos_slvt nfin=7 $ as in dcell
* The entry gate gives this nand a sharper input edge than a forward output does, which shortens
* the first coarse step. The extra 0.15 fF puts tap 0 back on the line of the other taps in band 0.
Cf out vss {2.65f*cscale}

* turn nand
Ntp1 t in vdd vdd pmos_slvt nfin=6 $ as in dcell
Ntp2 t turn vdd vdd pmos_slvt nfin=6 $ as in dcell
Ntn1 t turn tx vss nmos_slvt nfin=10 $ as in dcell
Ntn2 tx in vss vss nmos_slvt nfin=10 $ as in dcell

* turning return
Nrp1 rto t vdd vdd pmos_slvt nfin=6 $ as in dcell
Nrp2 rto rti vdd vdd pmos_slvt nfin=6 $ as in dcell
Nrn1 rto t rx vss nmos_slvt nfin=12 $ as in dcell
Nrn2 rx rti vss vss nmos_slvt nfin=12 $ as in dcell

* passing return
Npp1 rpo vdd vdd vdd pmos_slvt nfin=6 $ as in dcell
Npp2 rpo rpi vdd vdd pmos_slvt nfin=6 $ as in dcell
Npn1 rpo vdd px vss nmos_slvt nfin=12 $ as in dcell
Npn2 px rpi vss vss nmos_slvt nfin=12 $ as in dcell

* band loads
Ns0 out b0 l0 vss nmos_slvt nfin=4 $ as in dcell
Cl0 l0 vss {0.8f*cscale}
Ns1 out b1 l1 vss nmos_slvt nfin=4 $ as in dcell
Cl1 l1 vss {2.2f*cscale}

Cw1 out vss {cwire}
Cw2 fx vss {cwire}
Cw3 t vss {cwire}
Cw4 tx vss {cwire}
Cw5 rto vss {cwire}
Cw6 rx vss {cwire}
Cw7 rpo vss {cwire}
Cw8 px vss {cwire}
Cw9 l0 vss {cwire}
Cw10 l1 vss {cwire}
Cw11 hold_b vss {cwire}
Cw12 x vss {cwire}
Cw13 ex vss {cwire}
Cw14 in vss {cwire}
Cw15 gx vss {cwire}
.ends

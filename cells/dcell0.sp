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
Cf out vss {0.65f*cscale}

* turn nand
Ntp1 t in vdd vdd pmos_slvt nfin=6 $ as in dcell
Ntp2 t turn vdd vdd pmos_slvt nfin=6 $ as in dcell
Ntn1 t turn tx vss nmos_slvt nfin=10 $ as in dcell
Ntn2 tx in vss vss nmos_slvt nfin=10 $ as in dcell

* turning return
* Both returns of cell 0 drive an interpolator input, so they are a third wider than in dcell. That
* takes 1.4 ps off the slave's code-0 path at ss, more than the lighter forward load had added to it.
Nrp1 rto t vdd vdd pmos_slvt nfin=8 $ drives the interpolator input
Nrp2 rto rti vdd vdd pmos_slvt nfin=8 $ drives the interpolator input
Nrn1 rto t rx vss nmos_slvt nfin=16 $ drives the interpolator input
Nrn2 rx rti vss vss nmos_slvt nfin=16 $ drives the interpolator input

* passing return
Npp1 rpo vdd vdd vdd pmos_slvt nfin=8 $ copy of the turning return
Npp2 rpo rpi vdd vdd pmos_slvt nfin=8 $ copy of the turning return
Npn1 rpo vdd px vss nmos_slvt nfin=16 $ copy of the turning return
Npn2 px rpi vss vss nmos_slvt nfin=16 $ copy of the turning return

* band loads
Nb0p b0_b b0 vdd vdd pmos_slvt nfin=1 $ as in dcell
Nb0n b0_b b0 vss vss nmos_slvt nfin=1 $ as in dcell
Nb1p b1_b b1 vdd vdd pmos_slvt nfin=1 $ as in dcell
Nb1n b1_b b1 vss vss nmos_slvt nfin=1 $ as in dcell
Ns0 out b0 l0 vss nmos_slvt nfin=4 $ as in dcell
Nt0 out b0_b l0 vdd pmos_slvt nfin=4 $ as in dcell
Cl0 l0 vss {1.75f*cscale}
Ns1 out b1 l1 vss nmos_slvt nfin=4 $ as in dcell
Nt1 out b1_b l1 vdd pmos_slvt nfin=4 $ as in dcell
Cl1 l1 vss {3.5f*cscale}

Cw1 out vss {wire_factor*cwire}
Cw2 fx vss {wire_factor*cwire}
Cw3 t vss {wire_factor*cwire}
Cw4 tx vss {wire_factor*cwire}
Cw5 rto vss {wire_factor*cwire}
Cw6 rx vss {wire_factor*cwire}
Cw7 rpo vss {wire_factor*cwire}
Cw8 px vss {wire_factor*cwire}
Cw9 l0 vss {wire_factor*cwire}
Cw10 l1 vss {wire_factor*cwire}
Cw11 hold_b vss {wire_factor*cwire}
Cw12 x vss {wire_factor*cwire}
Cw13 ex vss {wire_factor*cwire}
Cw14 in vss {wire_factor*cwire}
Cw15 gx vss {wire_factor*cwire}
Cw16 b0_b vss {wire_factor*cwire}
Cw17 b1_b vss {wire_factor*cwire}
.ends

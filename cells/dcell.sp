.subckt dcell in out rti rto rpi rpo en turn b0 b1 vdd vss
* forward nand
* The signal enters at the bottom of the stack in this nand and the turn nand, so their input load
* hardly changes with en and turn and a tap keeps its delay whether it is the near or the far one.
Nfp1 out in vdd vdd pmos_slvt nfin=4 $ matching
Nfp2 out en vdd vdd pmos_slvt nfin=4 $ matching
Nfn1 out en fx vss nmos_slvt nfin=7 $ fall equal to rise, so even and odd steps match
Nfn2 fx in vss vss nmos_slvt nfin=7 $ fall equal to rise, so even and odd steps match
Cf out vss {0.5f*cscale} $ sets t_c near 13 ps in band 0, so the fine step at ss stays near 2.2 ps

* turn nand
Ntp1 t in vdd vdd pmos_slvt nfin=6 $ short code-0 tap
Ntp2 t turn vdd vdd pmos_slvt nfin=6 $ short code-0 tap
Ntn1 t turn tx vss nmos_slvt nfin=10 $ short code-0 tap
Ntn2 tx in vss vss nmos_slvt nfin=10 $ short code-0 tap

* turning return
Nrp1 rto t vdd vdd pmos_slvt nfin=6 $ drives the interpolator input at cell 0
Nrp2 rto rti vdd vdd pmos_slvt nfin=6 $ drives the interpolator input at cell 0
Nrn1 rto t rx vss nmos_slvt nfin=12 $ drives the interpolator input at cell 0
Nrn2 rx rti vss vss nmos_slvt nfin=12 $ drives the interpolator input at cell 0

* passing return
Npp1 rpo vdd vdd vdd pmos_slvt nfin=6 $ copy of the turning return
Npp2 rpo rpi vdd vdd pmos_slvt nfin=6 $ copy of the turning return
Npn1 rpo vdd px vss nmos_slvt nfin=12 $ copy of the turning return
Npn2 px rpi vss vss nmos_slvt nfin=12 $ copy of the turning return

* band loads
* Each load hangs on a transmission gate. An nmos switch alone passed a rising out edge with its whole
* load and a falling one with part of it, which made even and odd steps differ in bands 2 and 3.
Nb0p b0_b b0 vdd vdd pmos_slvt nfin=1 $ static
Nb0n b0_b b0 vss vss nmos_slvt nfin=1 $ static
Nb1p b1_b b1 vdd vdd pmos_slvt nfin=1 $ static
Nb1n b1_b b1 vss vss nmos_slvt nfin=1 $ static
Ns0 out b0 l0 vss nmos_slvt nfin=4 $ on-resistance well below the load's time constant
Nt0 out b0_b l0 vdd pmos_slvt nfin=4 $ on-resistance well below the load's time constant
Cl0 l0 vss {1.75f*cscale} $ band factors near 1.4, 1.7 and 2.2 at tt
Ns1 out b1 l1 vss nmos_slvt nfin=4 $ on-resistance well below the load's time constant
Nt1 out b1_b l1 vdd pmos_slvt nfin=4 $ on-resistance well below the load's time constant
Cl1 l1 vss {3.5f*cscale} $ band 3 must reach 450 ps at ff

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
Cw11 b0_b vss {wire_factor*cwire}
Cw12 b1_b vss {wire_factor*cwire}
.ends

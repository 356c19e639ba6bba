.subckt bbpd ref fb wck sel up vdd vss

* arbiter
Np1 grant_ref ref vdd vdd pmos_slvt nfin=4 $ four fins keep the threshold offset small
Np2 grant_ref grant_fb vdd vdd pmos_slvt nfin=4
Nn1 grant_ref ref stack_ref vss nmos_slvt nfin=4
Nn2 stack_ref grant_fb vss vss nmos_slvt nfin=4
Np3 grant_fb fb vdd vdd pmos_slvt nfin=4
Np4 grant_fb grant_ref vdd vdd pmos_slvt nfin=4
Nn3 grant_fb fb stack_fb vss nmos_slvt nfin=4
Nn4 stack_fb grant_ref vss vss nmos_slvt nfin=4

* metastability filter
Np5 won_ref grant_ref grant_fb vdd pmos_slvt nfin=2 $ fed from the other grant, conducts only once the pair has split
Nn5 won_ref grant_ref vss vss nmos_slvt nfin=1
Np6 won_fb grant_fb grant_ref vdd pmos_slvt nfin=2
Nn6 won_fb grant_fb vss vss nmos_slvt nfin=1

* sample window
* The window must close before the earlier input falls, because the arbiter then passes the grant to the
* later input. Its length bounds the early side of the tracking range to about T/2 minus the window.
Np7 ref_b ref vdd vdd pmos_slvt nfin=2
Nn7 ref_b ref vss vss nmos_slvt nfin=2
Np8 fb_dummy fb vdd vdd pmos_slvt nfin=2 $ matches the window inverter on ref
Nn8 fb_dummy fb vss vss nmos_slvt nfin=2
Np9 ref_early ref_b vdd vdd pmos_slvt nfin=2
Nn9 ref_early ref_b vss vss nmos_slvt nfin=2
Np10 delay1 ref_b vdd vdd pmos_rvt nfin=1 $ minimum rvt stages set the window length
Nn10 delay1 ref_b vss vss nmos_rvt nfin=1
Np11 delay2 delay1 vdd vdd pmos_rvt nfin=1
Nn11 delay2 delay1 vss vss nmos_rvt nfin=1
Np12 delay3 delay2 vdd vdd pmos_rvt nfin=1
Nn12 delay3 delay2 vss vss nmos_rvt nfin=1
Np13 ref_late_b delay3 vdd vdd pmos_rvt nfin=1
Nn13 ref_late_b delay3 vss vss nmos_rvt nfin=1
Cdelay1 delay1 vss {1f*cscale} $ closes the window 69 ps after ref at tt
Cdelay3 delay3 vss {1f*cscale}

* hold latch
Np14 set_b won_fb vdd vdd pmos_slvt nfin=1
Np15 set_b ref_early vdd vdd pmos_slvt nfin=1
Np16 set_b ref_late_b vdd vdd pmos_slvt nfin=1
Nn14 set_b won_fb set_x vss nmos_slvt nfin=2 $ three-high stack
Nn15 set_x ref_early set_y vss nmos_slvt nfin=2
Nn16 set_y ref_late_b vss vss nmos_slvt nfin=2
Np17 reset_b won_ref vdd vdd pmos_slvt nfin=1
Np18 reset_b ref_early vdd vdd pmos_slvt nfin=1
Np19 reset_b ref_late_b vdd vdd pmos_slvt nfin=1
Nn17 reset_b won_ref reset_x vss nmos_slvt nfin=2
Nn18 reset_x ref_early reset_y vss nmos_slvt nfin=2
Nn19 reset_y ref_late_b vss vss nmos_slvt nfin=2
Np20 hold set_b vdd vdd pmos_slvt nfin=1
Np21 hold hold_b vdd vdd pmos_slvt nfin=1
Nn20 hold set_b hold_x vss nmos_slvt nfin=1
Nn21 hold_x hold_b vss vss nmos_slvt nfin=1
Np22 hold_b reset_b vdd vdd pmos_slvt nfin=1
Np23 hold_b hold vdd vdd pmos_slvt nfin=1
Nn22 hold_b reset_b hold_bx vss nmos_slvt nfin=1
Nn23 hold_bx hold vss vss nmos_slvt nfin=1

* load select
Np24 sel_b sel vdd vdd pmos_lvt nfin=1
Nn24 sel_b sel vss vss nmos_lvt nfin=1
Nn25 next sel hold vss nmos_lvt nfin=1
Np25 next sel_b hold vdd pmos_lvt nfin=1
Nn26 next sel_b up vss nmos_lvt nfin=1
Np26 next sel up vdd pmos_lvt nfin=1

* retiming flop, falling wck
Np27 wck_b wck vdd vdd pmos_lvt nfin=1
Nn27 wck_b wck vss vss nmos_lvt nfin=1
Nn28 master wck next vss nmos_lvt nfin=1
Np28 master wck_b next vdd pmos_lvt nfin=1
Np29 master_b master vdd vdd pmos_lvt nfin=1
Nn29 master_b master vss vss nmos_lvt nfin=1
Np30 master_p master_b vdd vdd pmos_lvt nfin=1
Np31 master wck master_p vdd pmos_lvt nfin=1
Nn30 master wck_b master_n vss nmos_lvt nfin=1
Nn31 master_n master_b vss vss nmos_lvt nfin=1
Nn32 slave wck_b master_b vss nmos_lvt nfin=1
Np32 slave wck master_b vdd pmos_lvt nfin=1
Np33 up slave vdd vdd pmos_lvt nfin=2 $ drives the logic input and the mux
Nn33 up slave vss vss nmos_lvt nfin=2
Np34 slave_p up vdd vdd pmos_lvt nfin=1
Np35 slave wck_b slave_p vdd pmos_lvt nfin=1
Nn34 slave wck slave_n vss nmos_lvt nfin=1
Nn35 slave_n up vss vss nmos_lvt nfin=1

* wire load
Cw1 grant_ref vss {wire_factor*cwire}
Cw2 grant_fb vss {wire_factor*cwire}
Cw3 stack_ref vss {wire_factor*cwire}
Cw4 stack_fb vss {wire_factor*cwire}
Cw5 won_ref vss {wire_factor*cwire}
Cw6 won_fb vss {wire_factor*cwire}
Cw7 ref_b vss {wire_factor*cwire}
Cw8 fb_dummy vss {wire_factor*cwire}
Cw9 ref_early vss {wire_factor*cwire}
Cw10 delay1 vss {wire_factor*cwire}
Cw11 delay2 vss {wire_factor*cwire}
Cw12 delay3 vss {wire_factor*cwire}
Cw13 ref_late_b vss {wire_factor*cwire}
Cw14 set_b vss {wire_factor*cwire}
Cw15 set_x vss {wire_factor*cwire}
Cw16 set_y vss {wire_factor*cwire}
Cw17 reset_b vss {wire_factor*cwire}
Cw18 reset_x vss {wire_factor*cwire}
Cw19 reset_y vss {wire_factor*cwire}
Cw20 hold vss {wire_factor*cwire}
Cw21 hold_b vss {wire_factor*cwire}
Cw22 hold_x vss {wire_factor*cwire}
Cw23 hold_bx vss {wire_factor*cwire}
Cw24 sel_b vss {wire_factor*cwire}
Cw25 next vss {wire_factor*cwire}
Cw26 up vss {wire_factor*cwire}
Cw27 wck_b vss {wire_factor*cwire}
Cw28 master vss {wire_factor*cwire}
Cw29 master_b vss {wire_factor*cwire}
Cw30 master_p vss {wire_factor*cwire}
Cw31 master_n vss {wire_factor*cwire}
Cw32 slave vss {wire_factor*cwire}
Cw33 slave_p vss {wire_factor*cwire}
Cw34 slave_n vss {wire_factor*cwire}
.ends

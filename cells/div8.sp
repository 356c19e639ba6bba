.subckt div8 wck rst_n stby acq uclk en_m hold_m en_s sel ld vdd vss

* local clock and reset
Np1 ck_b wck vdd vdd pmos_lvt nfin=4 $ drives 22 transmission gates, seven of them at two fins, and ck
Nn1 ck_b wck vss vss nmos_lvt nfin=4
Np2 ck ck_b vdd vdd pmos_lvt nfin=4 $ drives 22 transmission gates, seven of them at two fins
Nn2 ck ck_b vss vss nmos_lvt nfin=4
Np3 rst rst_n vdd vdd pmos_lvt nfin=1
Nn3 rst rst_n vss vss nmos_lvt nfin=1

* johnson counter
Xcount0 q3_b ck ck_b rst_n rst q0 q0_b vdd vss div8_flop
Xcount1 q0 ck ck_b rst_n rst q1 q1_b vdd vss div8_flop
Xcount2 q1 ck ck_b rst_n rst q2 q2_b vdd vss div8_flop
Xcount3 q2 ck ck_b rst_n rst q3 q3_b vdd vss div8_flop

* mode, taken in cycle 4
* the mode latches are open only while ld is high, four cycles away from the uclk edge that moves acq and stby
Xacq acq cycle4_b ld rst_n acq_r_b acq_r vdd vss div8_latch_set
Xstby stby cycle4_b ld rst_n stby_r_b stby_r vdd vss div8_latch_set
Np4 acq_x acq_r_b vdd vdd pmos_lvt nfin=1
Np5 acq_on stby_r acq_x vdd pmos_lvt nfin=1
Nn4 acq_on acq_r_b vss vss nmos_lvt nfin=1
Nn5 acq_on stby_r vss vss nmos_lvt nfin=1
Np6 track_x acq_r vdd vdd pmos_lvt nfin=1
Np7 track_on stby_r track_x vdd pmos_lvt nfin=1
Nn6 track_on acq_r vss vss nmos_lvt nfin=1
Nn7 track_on stby_r vss vss nmos_lvt nfin=1

* master gate, open in cycle 0 when acquiring
Np8 cycle0_b q0 vdd vdd pmos_lvt nfin=2 $ two fins in the decode against the doubled wire load
Np9 cycle0_b q1_b vdd vdd pmos_lvt nfin=2
Nn8 cycle0_b q0 cycle0_x vss nmos_lvt nfin=2
Nn9 cycle0_x q1_b vss vss nmos_lvt nfin=2
Np10 open_m acq_r vdd vdd pmos_lvt nfin=2
Np11 open_m cycle0_b vdd vdd pmos_lvt nfin=2
Nn10 open_m acq_r open_x vss nmos_lvt nfin=2
Nn11 open_x cycle0_b vss vss nmos_lvt nfin=2
Np12 en_m_d_b stby_r_b vdd vdd pmos_lvt nfin=2 $ a mode change in cycle 4 must reach en_m in the same low half
Np13 en_m_d_b open_m vdd vdd pmos_lvt nfin=2
Nn12 en_m_d_b stby_r_b en_m_x vss nmos_lvt nfin=2
Nn13 en_m_x open_m vss vss nmos_lvt nfin=2
Xen_m en_m_d_b ck ck_b rst_n en_m en_m_b vdd vss div8_latch_set

* slave gate
Xen_s stby_r ck ck_b rst_n en_s en_s_b vdd vss div8_latch_set

* master hold, cycles 1 to 4 when acquiring
Np14 cycle4_b q1 vdd vdd pmos_lvt nfin=1
Np15 cycle4_b q0_b vdd vdd pmos_lvt nfin=1
Nn14 cycle4_b q0_b cycle4_x vss nmos_lvt nfin=2 $ the input that starts the cycle is next to the output
Nn15 cycle4_x q1 vss vss nmos_lvt nfin=2
Np16 hold_d_b acq_on vdd vdd pmos_lvt nfin=1
Np17 hold_d_b cycle4_b vdd vdd pmos_lvt nfin=1
Nn16 hold_d_b acq_on hold_x vss nmos_lvt nfin=1
Nn17 hold_x cycle4_b vss vss nmos_lvt nfin=1
Xhold hold_d_b ck ck_b rst hold_on hold_on_b vdd vss div8_latch_clear
Np18 hold_y hold_on_b vdd vdd pmos_lvt nfin=2
Np19 hold_m q1_b hold_y vdd pmos_lvt nfin=2 $ q1_b arrives last and sits next to the output
Nn18 hold_m q1_b vss vss nmos_lvt nfin=2
Nn19 hold_m hold_on_b vss vss nmos_lvt nfin=2 $ hold_m falls through this device in the low half of cycle 4

* detector select, cycle 6 tracking or cycle 2 acquiring
Np20 sel6_b track_on vdd vdd pmos_lvt nfin=1
Np21 sel6_b q3 vdd vdd pmos_lvt nfin=2
Np22 sel6_b q2_b vdd vdd pmos_lvt nfin=2
Nn20 sel6_b q2_b sel6_x vss nmos_lvt nfin=2 $ the input that starts the cycle is next to the output
Nn21 sel6_x q3 sel6_y vss nmos_lvt nfin=2
Nn22 sel6_y track_on vss vss nmos_lvt nfin=2
Np23 sel2_b acq_on vdd vdd pmos_lvt nfin=1
Np24 sel2_b q2 vdd vdd pmos_lvt nfin=2
Np25 sel2_b q3_b vdd vdd pmos_lvt nfin=2
Nn23 sel2_b q2 sel2_x vss nmos_lvt nfin=2 $ the input that starts the cycle is next to the output
Nn24 sel2_x q3_b sel2_y vss nmos_lvt nfin=2
Nn25 sel2_y acq_on vss vss nmos_lvt nfin=2
Np26 sel sel6_b vdd vdd pmos_lvt nfin=2 $ sel must reach the detector's retiming flop well before wck falls
Np27 sel sel2_b vdd vdd pmos_lvt nfin=2
Nn26 sel sel6_b sel_x vss nmos_lvt nfin=2
Nn27 sel_x sel2_b vss vss nmos_lvt nfin=2

* register load, cycle 4
Np28 ld_x q1_b vdd vdd pmos_lvt nfin=2
Np29 ld q0 ld_x vdd pmos_lvt nfin=2
Nn28 ld q1_b vss vss nmos_lvt nfin=2 $ ld falls through one device, so it gets two fins
Nn29 ld q0 vss vss nmos_lvt nfin=2

* update clock
Np30 uclk q0_b vdd vdd pmos_lvt nfin=3 $ drives the logic clock pin and its wire
Nn30 uclk q0_b vss vss nmos_lvt nfin=3

Cw1 ck_b vss {wire_factor*cwire}
Cw2 ck vss {wire_factor*cwire}
Cw3 rst vss {wire_factor*cwire}
Cw4 q0 vss {wire_factor*cwire}
Cw5 q0_b vss {wire_factor*cwire}
Cw6 q1 vss {wire_factor*cwire}
Cw7 q1_b vss {wire_factor*cwire}
Cw8 q2 vss {wire_factor*cwire}
Cw9 q2_b vss {wire_factor*cwire}
Cw10 q3 vss {wire_factor*cwire}
Cw11 q3_b vss {wire_factor*cwire}
Cw12 acq_r vss {wire_factor*cwire}
Cw13 acq_r_b vss {wire_factor*cwire}
Cw14 stby_r vss {wire_factor*cwire}
Cw15 stby_r_b vss {wire_factor*cwire}
Cw16 acq_x vss {wire_factor*cwire}
Cw17 acq_on vss {wire_factor*cwire}
Cw18 track_x vss {wire_factor*cwire}
Cw19 track_on vss {wire_factor*cwire}
Cw20 cycle0_b vss {wire_factor*cwire}
Cw21 cycle0_x vss {wire_factor*cwire}
Cw22 open_m vss {wire_factor*cwire}
Cw23 open_x vss {wire_factor*cwire}
Cw24 en_m_d_b vss {wire_factor*cwire}
Cw25 en_m_x vss {wire_factor*cwire}
Cw26 en_m vss {wire_factor*cwire}
Cw27 en_m_b vss {wire_factor*cwire}
Cw28 en_s vss {wire_factor*cwire}
Cw29 en_s_b vss {wire_factor*cwire}
Cw30 cycle4_b vss {wire_factor*cwire}
Cw31 cycle4_x vss {wire_factor*cwire}
Cw32 hold_d_b vss {wire_factor*cwire}
Cw33 hold_x vss {wire_factor*cwire}
Cw34 hold_on vss {wire_factor*cwire}
Cw35 hold_on_b vss {wire_factor*cwire}
Cw36 hold_y vss {wire_factor*cwire}
Cw37 hold_m vss {wire_factor*cwire}
Cw38 sel6_b vss {wire_factor*cwire}
Cw39 sel6_x vss {wire_factor*cwire}
Cw40 sel6_y vss {wire_factor*cwire}
Cw41 sel2_b vss {wire_factor*cwire}
Cw42 sel2_x vss {wire_factor*cwire}
Cw43 sel2_y vss {wire_factor*cwire}
Cw44 sel vss {wire_factor*cwire}
Cw45 sel_x vss {wire_factor*cwire}
Cw46 ld_x vss {wire_factor*cwire}
Cw47 ld vss {wire_factor*cwire}
Cw48 uclk vss {wire_factor*cwire}
.ends

.subckt div8_flop d ck ck_b rst_n rst q q_b vdd vss

* master, open while ck is low
Nn1 master ck_b d vss nmos_lvt nfin=1
Np1 master ck d vdd pmos_lvt nfin=1
Np2 master_b master vdd vdd pmos_lvt nfin=1
Np3 master_b rst_n vdd vdd pmos_lvt nfin=1
Nn2 master_b master master_x vss nmos_lvt nfin=1
Nn3 master_x rst_n vss vss nmos_lvt nfin=1
Np4 master_f master_b vdd vdd pmos_lvt nfin=1
Nn4 master_f master_b vss vss nmos_lvt nfin=1
Nn5 master ck master_f vss nmos_lvt nfin=1
Np5 master ck_b master_f vdd pmos_lvt nfin=1

* slave, open while ck is high
Nn6 slave ck master_b vss nmos_lvt nfin=2 $ sets the clock-to-q delay that every output starts from
Np6 slave ck_b master_b vdd pmos_lvt nfin=2
Np7 slave_x rst vdd vdd pmos_lvt nfin=2 $ q drives the next flop, the decode and q_b
Np8 q slave slave_x vdd pmos_lvt nfin=2
Nn7 q slave vss vss nmos_lvt nfin=2
Nn8 q rst vss vss nmos_lvt nfin=1
Np9 q_b q vdd vdd pmos_lvt nfin=2 $ q_b drives the decode and the uclk inverter
Nn9 q_b q vss vss nmos_lvt nfin=2
Nn10 slave ck_b q_b vss nmos_lvt nfin=1
Np10 slave ck q_b vdd pmos_lvt nfin=1

Cw1 master vss {wire_factor*cwire}
Cw2 master_b vss {wire_factor*cwire}
Cw3 master_x vss {wire_factor*cwire}
Cw4 master_f vss {wire_factor*cwire}
Cw5 slave vss {wire_factor*cwire}
Cw6 slave_x vss {wire_factor*cwire}
Cw7 q vss {wire_factor*cwire}
Cw8 q_b vss {wire_factor*cwire}
.ends

.subckt div8_latch_set d_b ck ck_b rst_n q q_b vdd vss

* open while ck is low
Nn1 hold ck_b d_b vss nmos_lvt nfin=2 $ two fins set the output delay after ck falls
Np1 hold ck d_b vdd pmos_lvt nfin=2
Np2 q hold vdd vdd pmos_lvt nfin=2 $ drives an entry gate input
Np3 q rst_n vdd vdd pmos_lvt nfin=2
Nn2 q hold q_x vss nmos_lvt nfin=2
Nn3 q_x rst_n vss vss nmos_lvt nfin=2
Np4 q_b q vdd vdd pmos_lvt nfin=2 $ the mode latches' q_b drives the mode decode
Nn4 q_b q vss vss nmos_lvt nfin=2
Nn5 hold ck q_b vss nmos_lvt nfin=1
Np5 hold ck_b q_b vdd pmos_lvt nfin=1

Cw1 hold vss {wire_factor*cwire}
Cw2 q vss {wire_factor*cwire}
Cw3 q_x vss {wire_factor*cwire}
Cw4 q_b vss {wire_factor*cwire}
.ends

.subckt div8_latch_clear d_b ck ck_b rst q q_b vdd vss

* open while ck is low
Nn1 hold ck_b d_b vss nmos_lvt nfin=2 $ two fins set the hold_m delay after ck falls
Np1 hold ck d_b vdd pmos_lvt nfin=2
Np2 q_x rst vdd vdd pmos_lvt nfin=1
Np3 q hold q_x vdd pmos_lvt nfin=1
Nn2 q hold vss vss nmos_lvt nfin=1
Nn3 q rst vss vss nmos_lvt nfin=1
Np4 q_b q vdd vdd pmos_lvt nfin=2 $ drives the hold_m gate
Nn4 q_b q vss vss nmos_lvt nfin=2
Nn5 hold ck q_b vss nmos_lvt nfin=1
Np5 hold ck_b q_b vdd pmos_lvt nfin=1

Cw1 hold vss {wire_factor*cwire}
Cw2 q vss {wire_factor*cwire}
Cw3 q_x vss {wire_factor*cwire}
Cw4 q_b vss {wire_factor*cwire}
.ends

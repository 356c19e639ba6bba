.subckt code_reg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ld clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdd vss

* reset and clock
Np1 rst rst_n vdd vdd pmos_lvt nfin=3 $ drives the reset gates of eleven bits
Nn1 rst rst_n vss vss nmos_lvt nfin=3
Np2 clk_b clk vdd vdd pmos_lvt nfin=3 $ two fins taken from Np10 to hold the clk pin load
Nn2 clk_b clk vss vss nmos_lvt nfin=3

* load gate, open while clk is high
Nn3 load_in clk ld vss nmos_lvt nfin=1
Np3 load_in clk_b ld vdd pmos_lvt nfin=1
Np4 load_b load_in vdd vdd pmos_lvt nfin=1
Np5 load_b rst_n vdd vdd pmos_lvt nfin=1
Nn4 load_b load_in load_x vss nmos_lvt nfin=1
Nn5 load_x rst_n vss vss nmos_lvt nfin=1
Np6 load load_b vdd vdd pmos_lvt nfin=1
Nn6 load load_b vss vss nmos_lvt nfin=1
Nn7 load_in clk_b load vss nmos_lvt nfin=1
Np7 load_in clk load vdd pmos_lvt nfin=1

* gated clock, falls with clk only while loading
Np8 gated clk_b vdd vdd pmos_lvt nfin=4 $ drives 52 transmission gate fins
Np9 gated load vdd vdd pmos_lvt nfin=4
Nn8 gated clk_b gated_x vss nmos_lvt nfin=6 $ speeds the fall of gated, which closes the master's nmos
Nn9 gated_x load vss vss nmos_lvt nfin=6
* gated_b is taken from clk in one gate, not from gated, so the master's two gates close together
Np10 gated_y clk vdd vdd pmos_lvt nfin=4 $ narrow to delay gated_b toward the fall of gated
Np11 gated_b load_b gated_y vdd pmos_lvt nfin=8 $ load_b is static while loading, so this width adds no clk load
Nn10 gated_b clk vss vss nmos_lvt nfin=3
Nn11 gated_b load_b vss vss nmos_lvt nfin=3

* turn bits reset to code 0 steering
Xbit0 d0 gated gated_b rst_n q0 vdd vss code_reg_set
Xbit1 d1 gated gated_b rst_n q1 vdd vss code_reg_set

* remaining turn bits and weights reset low
Xbit2 d2 gated gated_b rst q2 vdd vss code_reg_clear
Xbit3 d3 gated gated_b rst q3 vdd vss code_reg_clear
Xbit4 d4 gated gated_b rst q4 vdd vss code_reg_clear
Xbit5 d5 gated gated_b rst q5 vdd vss code_reg_clear
Xbit6 d6 gated gated_b rst q6 vdd vss code_reg_clear
Xbit7 d7 gated gated_b rst q7 vdd vss code_reg_clear
Xbit8 d8 gated gated_b rst q8 vdd vss code_reg_clear
Xbit9 d9 gated gated_b rst q9 vdd vss code_reg_clear
Xbit10 d10 gated gated_b rst q10 vdd vss code_reg_clear
Xbit11 d11 gated gated_b rst q11 vdd vss code_reg_clear
Xbit12 d12 gated gated_b rst q12 vdd vss code_reg_clear

Cw1 rst vss {wire_factor*cwire}
Cw2 clk_b vss {wire_factor*cwire}
Cw3 load_in vss {wire_factor*cwire}
Cw4 load_b vss {wire_factor*cwire}
Cw5 load_x vss {wire_factor*cwire}
Cw6 load vss {wire_factor*cwire}
Cw7 gated vss {wire_factor*cwire}
Cw8 gated_x vss {wire_factor*cwire}
Cw9 gated_b vss {wire_factor*cwire}
Cw10 gated_y vss {wire_factor*cwire}
.ends

.subckt code_reg_set d gated gated_b rst_n q vdd vss

* master, open while gated is high
Nn1 master gated d vss nmos_lvt nfin=1
Np1 master gated_b d vdd pmos_lvt nfin=1
Np2 master_b master vdd vdd pmos_lvt nfin=1
Nn2 master_b master vss vss nmos_lvt nfin=1
Np3 master_f master_b vdd vdd pmos_lvt nfin=1
Nn3 master_f master_b vss vss nmos_lvt nfin=1
Nn4 master gated_b master_f vss nmos_lvt nfin=1
Np4 master gated master_f vdd pmos_lvt nfin=1

* slave, open while gated is low
Nn5 slave gated_b master_b vss nmos_lvt nfin=1
Np5 slave gated master_b vdd pmos_lvt nfin=1
Np6 q slave vdd vdd pmos_lvt nfin=2 $ drives a turn input and its wire
Np7 q rst_n vdd vdd pmos_lvt nfin=2
Nn6 q slave q_x vss nmos_lvt nfin=2
Nn7 q_x rst_n vss vss nmos_lvt nfin=2
Np8 q_b q vdd vdd pmos_lvt nfin=1
Nn8 q_b q vss vss nmos_lvt nfin=1
Nn9 slave gated q_b vss nmos_lvt nfin=1
Np9 slave gated_b q_b vdd pmos_lvt nfin=1

Cw1 master vss {wire_factor*cwire}
Cw2 master_b vss {wire_factor*cwire}
Cw3 master_f vss {wire_factor*cwire}
Cw4 slave vss {wire_factor*cwire}
Cw5 q vss {wire_factor*cwire}
Cw6 q_x vss {wire_factor*cwire}
Cw7 q_b vss {wire_factor*cwire}
.ends

.subckt code_reg_clear d gated gated_b rst q vdd vss

* master, open while gated is high
Nn1 master gated d vss nmos_lvt nfin=1
Np1 master gated_b d vdd pmos_lvt nfin=1
Np2 master_b master vdd vdd pmos_lvt nfin=1
Nn2 master_b master vss vss nmos_lvt nfin=1
Np3 master_f master_b vdd vdd pmos_lvt nfin=1
Nn3 master_f master_b vss vss nmos_lvt nfin=1
Nn4 master gated_b master_f vss nmos_lvt nfin=1
Np4 master gated master_f vdd pmos_lvt nfin=1

* slave, open while gated is low
Nn5 slave gated_b master_b vss nmos_lvt nfin=1
Np5 slave gated master_b vdd pmos_lvt nfin=1
Np6 q_x rst vdd vdd pmos_lvt nfin=2 $ drives a turn or weight input and its wire
Np7 q slave q_x vdd pmos_lvt nfin=2
Nn6 q slave vss vss nmos_lvt nfin=2
Nn7 q rst vss vss nmos_lvt nfin=2
Np8 q_b q vdd vdd pmos_lvt nfin=1
Nn8 q_b q vss vss nmos_lvt nfin=1
Nn9 slave gated q_b vss nmos_lvt nfin=1
Np9 slave gated_b q_b vdd pmos_lvt nfin=1

Cw1 master vss {wire_factor*cwire}
Cw2 master_b vss {wire_factor*cwire}
Cw3 master_f vss {wire_factor*cwire}
Cw4 slave vss {wire_factor*cwire}
Cw5 q vss {wire_factor*cwire}
Cw6 q_x vss {wire_factor*cwire}
Cw7 q_b vss {wire_factor*cwire}
.ends

.subckt dcei_leg a b w y ntail ptail vdd vss
Nwp wb w vdd vdd pmos_rvt nfin=1 $ static select
Nwn wb w vss vss nmos_rvt nfin=1 $ static select

* pull-down from the selected input
* The select devices sit next to y, so an unselected input never shares charge with y and every leg
* loads y the same way whatever the weight.
Nsa y wb na vss nmos_slvt nfin=4 $ matching
Nia na a ntail vss nmos_slvt nfin=4 $ matching
Nsb y w nb vss nmos_slvt nfin=4 $ matching
Nib nb b ntail vss nmos_slvt nfin=4 $ matching

* pull-up from the selected input
Nqa y w pa vdd pmos_slvt nfin=4 $ matching
Nja pa a ptail vdd pmos_slvt nfin=4 $ matching
Nqb y wb pb vdd pmos_slvt nfin=4 $ matching
Njb pb b ptail vdd pmos_slvt nfin=4 $ matching

Cw1 wb vss {wire_factor*cwire}
Cw2 na vss {wire_factor*cwire}
Cw3 nb vss {wire_factor*cwire}
Cw4 pa vss {wire_factor*cwire}
Cw5 pb vss {wire_factor*cwire}
.ends

.subckt dcei a b w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss
* unit legs
X0 a b w0 y ntail ptail vdd vss dcei_leg
X1 a b w1 y ntail ptail vdd vss dcei_leg
X2 a b w2 y ntail ptail vdd vss dcei_leg
X3 a b w3 y ntail ptail vdd vss dcei_leg
X4 a b w4 y ntail ptail vdd vss dcei_leg
X5 a b w5 y ntail ptail vdd vss dcei_leg
X6 a b w6 y ntail ptail vdd vss dcei_leg
X7 a b w7 y ntail ptail vdd vss dcei_leg
Cy y vss {4.4f*cscale} $ interpolation time constant, raised from 4 fF so that band 3 bows no more than with a stack on a and b

* leg arming
Nrn ntail rb vss vss nmos_slvt nfin=32 $ shared by eight legs, wide so the tail drop does not depend on the weight
Nrp ptail rb vdd vdd pmos_slvt nfin=32 $ shared by eight legs, wide so the tail drop does not depend on the weight

* keeper
* The keeper conducts only after yb has followed y, so it holds y between edges and adds nothing to an
* edge. A stack on a and b alone acted from the later input, which at a pair boundary is the idle one,
* and made the falling step from S = 7 to 8 about 1.5 ps larger than the others at ss.
Ncp1 y yb cp vdd pmos_slvt nfin=4 $ next to y, so the inputs never share charge with y in an edge
Ncp2 cp a cq vdd pmos_slvt nfin=4 $ with two fins y was still 40 mV low 0.4 ns after power-up at ss
Ncp3 cq b vdd vdd pmos_slvt nfin=4
Ncn1 y yb cn vss nmos_slvt nfin=4 $ next to y, so the inputs never share charge with y in an edge
Ncn2 cn a cm vss nmos_slvt nfin=4 $ with two fins y was still 40 mV low 0.4 ns after power-up at ss
Ncn3 cm b vss vss nmos_slvt nfin=4

* retention cell
* y joins a and b here, so rb flips only once y has finished its edge. With a and b alone, rb could
* disarm the legs in the middle of an edge whose weight sits on the late input.
* rb floats only while the inputs disagree, which lasts one window, so it has no keeper. A keeper
* fought the three-high stack at ss and held rb near 0.3 V.
Nyp yb y vdd vdd pmos_slvt nfin=1 $ light load on y
Nyn yb y vss vss nmos_slvt nfin=1 $ light load on y
Nep1 e1 a vdd vdd pmos_slvt nfin=4 $ drives both tails
Nep2 e2 b e1 vdd pmos_slvt nfin=4 $ drives both tails
Nep3 rb yb e2 vdd pmos_slvt nfin=4 $ drives both tails
Nen3 rb yb e3 vss nmos_slvt nfin=4 $ drives both tails
Nen2 e3 b e4 vss nmos_slvt nfin=4 $ drives both tails
Nen1 e4 a vss vss nmos_slvt nfin=4 $ drives both tails

Cw1 y vss {wire_factor*cwire}
Cw2 ntail vss {wire_factor*cwire}
Cw3 ptail vss {wire_factor*cwire}
Cw4 cp vss {wire_factor*cwire}
Cw5 cn vss {wire_factor*cwire}
Cw6 yb vss {wire_factor*cwire}
Cw7 rb vss {wire_factor*cwire}
Cw9 e1 vss {wire_factor*cwire}
Cw10 e2 vss {wire_factor*cwire}
Cw11 e3 vss {wire_factor*cwire}
Cw12 e4 vss {wire_factor*cwire}
Cw13 cq vss {wire_factor*cwire}
Cw14 cm vss {wire_factor*cwire}
.ends

.subckt dcei_leg a b w y ntail_a ntail_b ptail_a ptail_b vdd vss
Nwp wb w vdd vdd pmos_rvt nfin=1 $ static select
Nwn wb w vss vss nmos_rvt nfin=1 $ static select

* pull-down from the selected input
* The select devices sit next to y, so an unselected input never shares charge with y and every leg
* loads y the same way whatever the weight. Each input's devices return to that input's own tail.
Nsa y wb na vss nmos_slvt nfin=4 $ matching
Nia na a ntail_a vss nmos_slvt nfin=4 $ matching
Nsb y w nb vss nmos_slvt nfin=4 $ matching
Nib nb b ntail_b vss nmos_slvt nfin=4 $ matching

* pull-up from the selected input
Nqa y w pa vdd pmos_slvt nfin=4 $ matching
Nja pa a ptail_a vdd pmos_slvt nfin=4 $ matching
Nqb y wb pb vdd pmos_slvt nfin=4 $ matching
Njb pb b ptail_b vdd pmos_slvt nfin=4 $ matching

Cw1 wb vss {wire_factor*cwire}
Cw2 na vss {wire_factor*cwire}
Cw3 nb vss {wire_factor*cwire}
Cw4 pa vss {wire_factor*cwire}
Cw5 pb vss {wire_factor*cwire}
.ends

.subckt dcei a b w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss
* unit legs
X0 a b w0 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X1 a b w1 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X2 a b w2 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X3 a b w3 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X4 a b w4 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X5 a b w5 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X6 a b w6 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
X7 a b w7 y ntail_a ntail_b ptail_a ptail_b vdd vss dcei_leg
Cy y vss {4.4f*cscale} $ interpolation time constant, raised from 4 fF so that band 3 bows no more than with a stack on a and b

* leg arming, one tail for each input on each side
* With one tail for all legs, the disarmed tail floats and reaches y through the legs of the input that
* has not switched yet, so y carries that charge at every code but the first of a pair, whose idle input
* has no legs: the first code came out early, and the step into it was as short as 0.4 of the others.
* With the tails apart, the first code's eight legs share one tail and it came out late instead.
Nrna ntail_a rb vss vss nmos_slvt nfin=48 $ carries all eight legs at the first code of a pair
Nrnb ntail_b rb vss vss nmos_slvt nfin=48 $ carries all eight legs at the first code of a pair
Nrpa ptail_a rb vdd vdd pmos_slvt nfin=48 $ carries all eight legs at the first code of a pair
Nrpb ptail_b rb vdd vdd pmos_slvt nfin=48 $ carries all eight legs at the first code of a pair
Nbn ntail_a vdd ntail_b vss nmos_slvt nfin=2 $ joins the tails weakly: apart, the first code came out up to 0.5 LSB late at tt
Nbp ptail_a vss ptail_b vdd pmos_slvt nfin=2 $ with 4 fins the first code came out 0.34 LSB early at ff, with 2 0.24

* keeper
* The keeper conducts only after yb has followed y, so it holds y between edges and adds nothing to an
* edge. Its two branches take a and b in both orders. In one stack the input at the rail left the node
* between the inputs on y until the other input switched, so the first codes of even pairs, where a
* switches first, differed from those of odd pairs by about 0.3 LSB.
Ncp1 y yb cp vdd pmos_slvt nfin=2 $ next to y, so the inputs never share charge with y in an edge
Ncp2 cp a cq vdd pmos_slvt nfin=2 $ two 2-fin branches, as strong as the one 4-fin stack before
Ncp3 cq b vdd vdd pmos_slvt nfin=2
Ncp4 y yb cp2 vdd pmos_slvt nfin=2 $ next to y, so the inputs never share charge with y in an edge
Ncp5 cp2 b cq2 vdd pmos_slvt nfin=2 $ b and a in the other order
Ncp6 cq2 a vdd vdd pmos_slvt nfin=2
Ncn1 y yb cn vss nmos_slvt nfin=2 $ next to y, so the inputs never share charge with y in an edge
Ncn2 cn a cm vss nmos_slvt nfin=2 $ two 2-fin branches, as strong as the one 4-fin stack before
Ncn3 cm b vss vss nmos_slvt nfin=2
Ncn4 y yb cn2 vss nmos_slvt nfin=2 $ next to y, so the inputs never share charge with y in an edge
Ncn5 cn2 b cm2 vss nmos_slvt nfin=2 $ b and a in the other order
Ncn6 cm2 a vss vss nmos_slvt nfin=2

* retention cell
* y joins a and b here, so rb flips only once y has finished its edge. With a and b alone, rb could
* disarm the legs in the middle of an edge whose weight sits on the late input.
* rb floats only while the inputs disagree, which lasts one window, so it has no keeper. A keeper
* fought the three-high stack at ss and held rb near 0.3 V.
Nyp yb y vdd vdd pmos_slvt nfin=2 $ drives the keeper and the retention stacks; light load on y
Nyn yb y vss vss nmos_slvt nfin=2 $ drives the keeper and the retention stacks; light load on y
Nep1 e1 a vdd vdd pmos_slvt nfin=8 $ four 48-fin tails: with 4 fins rb rose 29 ps before the next edge at ss, band 3
Nep2 e2 b e1 vdd pmos_slvt nfin=8 $ four 48-fin tails: with 4 fins rb rose 29 ps before the next edge at ss, band 3
Nep3 rb yb e2 vdd pmos_slvt nfin=8 $ four 48-fin tails: with 4 fins rb rose 29 ps before the next edge at ss, band 3
Nen3 rb yb e3 vss nmos_slvt nfin=6 $ drives the four tails
Nen2 e3 b e4 vss nmos_slvt nfin=6 $ drives the four tails
Nen1 e4 a vss vss nmos_slvt nfin=6 $ drives the four tails

Cw1 y vss {wire_factor*cwire}
Cw2 ntail_a vss {wire_factor*cwire}
Cw3 ptail_a vss {wire_factor*cwire}
Cw4 cp vss {wire_factor*cwire}
Cw5 cn vss {wire_factor*cwire}
Cw6 yb vss {wire_factor*cwire}
Cw7 rb vss {wire_factor*cwire}
Cw8 ntail_b vss {wire_factor*cwire}
Cw9 e1 vss {wire_factor*cwire}
Cw10 e2 vss {wire_factor*cwire}
Cw11 e3 vss {wire_factor*cwire}
Cw12 e4 vss {wire_factor*cwire}
Cw13 cq vss {wire_factor*cwire}
Cw14 cm vss {wire_factor*cwire}
Cw15 ptail_b vss {wire_factor*cwire}
Cw16 cp2 vss {wire_factor*cwire}
Cw17 cq2 vss {wire_factor*cwire}
Cw18 cn2 vss {wire_factor*cwire}
Cw19 cm2 vss {wire_factor*cwire}
.ends

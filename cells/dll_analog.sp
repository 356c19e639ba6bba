.subckt dll_analog wck rst_n
+ mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mt11 mt12 mt13 mt14 mt15 mt16
+ me0 me1 me2 me3 me4 me5 me6 me7 me8 me9 me10 me11 me12 me13 me14 me15 me16
+ mw0 mw1 mw2 mw3 mw4 mw5 mw6 mw7 b0 b1
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12
+ acq stby up uclk strobe vdd vss

* master path and detector
xmaster wck en_m hold_m mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mt11 mt12 mt13 mt14 mt15 mt16
+ me0 me1 me2 me3 me4 me5 me6 me7 me8 me9 me10 me11 me12 me13 me14 me15 me16
+ mw0 mw1 mw2 mw3 mw4 mw5 mw6 mw7 b0 b1 master_out vdd vss master_line
xfeedback master_out fb vdd vss ckbuf
xreference wck ref vdd vss ckbuf
xdetector ref fb wck sel up vdd vss bbpd

* update clock and gates
xdivider wck rst_n stby acq uclk en_m hold_m en_s sel ld vdd vss div8

* slave path
xslave wck en_s sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 b0 b1 strobe vdd vss slave_line
xcodes sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 ld strobe rst_n
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 vdd vss code_reg
.ends

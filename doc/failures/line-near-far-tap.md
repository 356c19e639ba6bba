# Line tap delay depended on the other tap's cell

With the signal on the top transistor of the forward and turn nand stacks, a tap was about 0.8 ps slower
when it was the far tap of a pair than when it was the near one, on one edge only (tt, band 0, five-cell
scratch line with inverter loads on the taps). The far tap's path passes the near cell's forward input,
which the near cell's turn nand loads with inversion charge only while its turn bit is set. The
enable of the far cell has the same effect one node later. The difference shows up as a wrong step
at every coarse boundary.

The signal input was moved to the bottom transistor of both stacks, whose source is always at vss, so
the input charge no longer depends on the turn or enable bit. The difference fell to 0.3 ps or less on
both edges.

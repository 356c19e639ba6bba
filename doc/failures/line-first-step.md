# The first coarse step is short

The step from tap 0 to tap 1 came out 0.8 ps shorter than the other steps in band 0 and about 3 to 4 ps
shorter in band 3, on rising WCK edges at tt. The forward and turn nands of cell 0 are driven by the
entry gate, whose edge is much sharper than that of a loaded forward output, and the forward nand gains
more from the sharp edge than the turn nand does. The error shifts every tap beyond tap 0 early, which
moves the quarter error by three quarters of it.

An extra 0.15 fF on cell 0's forward output puts tap 0 back on the line of the other taps in band 0
(step 18.06 ps against 18.2 to 18.9 ps). Removing 1 fin from cell 0's forward nmos overshot band 0 by
1.1 ps. The step in band 3 stays about 4 ps short; making the entry gate's edge as slow as a forward
output would cost about one forward delay on ins_s.

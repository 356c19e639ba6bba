# bbpd: hold latch window too short to flip the latch

The first hold latch was opened by a window NOR(ref_b, ref_late), with ref_late taken from a chain of three
minimum rvt inverters behind the ref inverter. The window only rose about 25 ps after ref and was about
20 ps wide. In the acquisition sweep of the bbpd bench at tt, the set pulse was too short to flip the latch
at the decision edge (hold reached 0.2 V and fell back), and the latch only flipped one cycle later, when fb
had been high for a whole cycle. No acquisition decision read 1, even with fb 6 ps early, while the tracking
sweep still passed because every cycle of an update repeats the same decision.

The window now gates the set and reset NAND3 gates directly with a buffered ref (ref_early) and a delayed,
inverted ref (ref_late_b) from four minimum rvt inverters, two of them loaded with 1 fF. From the ref pin the
window opens after 7 ps and closes after 69 ps at tt (6 and 43 ps at ff, 9 and 110 ps at ss), and the latch
settles 19 to 27 ps after ref for a large skew at tt.

The window must close before the earlier input falls, because the arbiter then hands the grant to the later
input. A longer window therefore narrows the tracking range on the early side to about T/2 minus the
window's closing time (about 90 ps at tt and 45 ps at ss, 3.2 GHz).

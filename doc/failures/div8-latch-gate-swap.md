# div8: latch input gates wired with gate and source swapped

The input transmission gate of both latch cells was first written as `Nn1 hold d_b ck_b vss`, which puts the
data on the gate and the clock on the source. In the div8 bench at tt (3.2 GHz and 4 GHz) en_m and en_s then
toggled every half cycle in tracking, and hold_m pulsed in every cycle, so both runs reported ok = 0 with
level failures from the first cycle after reset.

The gates now read `Nn1 hold ck_b d_b vss` and `Np1 hold ck d_b vdd`, and the same bench passes at tt, ss
and ff at both frequencies.

# A RESTORE of any code can lock on the second period

The first random sequences of the logic bench wrote RESTORE with a random band and code. Where the code put
the master delay near 2T, tracking locked there and raised the flag with the strobe 80 ps off its quarter
(ss, 3.16 GHz, synthetic tables). This is the tracking detector's range, not a fault of the logic: a
tracking decision is valid only for |Dm - T| < T/2, and a RESTORE skips the binary search that rules out
the second period.

The random sequences now restore either the codes read back at the last lock, as a PHY retains them, or a
code whose master delay is within half a period of T. A RESTORE outside that range is left to the user,
and the limit must be stated where RESTORE is described.

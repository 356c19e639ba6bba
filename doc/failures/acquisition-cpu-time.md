# The acquisition bench is over its CPU budget

The acquisition bench was planned at three CPU minutes a corner. Its deck holds the master path, the divider,
the detector, both clock buffers and the slave's entry cell (1136 devices). At a 1 ps step it took 40 ms of
CPU a time point at tt, with 3.6 Newton iterations a point and nine tenths of the time in device loading, so
one update of 2.5 ns cost about 95 CPU seconds. The first trial, reset and one launch (5.3 ns), took 182 s.

The divider lets one WCK edge into the master path an update in acquisition and selects the detector in cycle
2, so every decision costs a whole update, and the first launch follows the update in which the divider takes
acq. Longer steps were tried to cut the cost of the idle cycles. A maximum step of 3, 5 or 10 ps stopped with
"timestep too small" within the first 300 ps, with trap and with gear, and on the master path alone at 5 ps.
KLU and device bypass saved at most a tenth. A maximum step of 2 ps runs through, at 22 CPU seconds a
nanosecond at tt.

The bench now runs its nominal decks and the acquisition deck at a 2 ps maximum step, and runs a deck again at
1 ps when it stops short. The decisions are judged against arrivals measured in the same run, so an error of
the step moves the truth and the decision together. Five launches (two codes each side of the period and one
long launch) and the update before them take 15.5 ns. On the repaired line cells the bench took 361 CPU
seconds at tt and 371 s at ss, of which 72 s and 50 s were the nominal decks. At ff the 2 ps step stopped in
the band 0 range deck (at 1.28 ns) and in the acquisition deck (at 3.69 ns), both ran again at 1 ps, and the
bench took 891 s. The budget is missed by a factor of two at tt and ss and of five at ff. Two launches fewer
would save about 110 s at tt, and starting the divider in acquisition from initial conditions instead of reset
about 45 s. Neither was taken, because each drops part of what the bench is there to show.

# The whole transistor loop is too slow for CI

The whole loop (1558 BSIM-CMG devices) from eight steps off locked at tt, but the 18 updates to lock and
hold (47 ns at a 1 ps step) took 2831 CPU seconds, and 20 updates took 3157 s at ss. A step of 2 ps halves
the time but lengthened a 100-stage inverter chain by 2 %, which is too much for the quarter error.
Device count is the only other lever, and the three replicas of the slave's code-0 path alone hold 426
devices that the design needs.

CI runs the `loop` bench in the specification's two-run form: a settling run on bench-side models fitted to
the line bench at the corner, and a transistor run of five updates started at the lock code (about 15 CPU
minutes). The whole transistor loop stays a make target, `make loop-direct`, whose results are recorded.

The transistor run later moved to a start three codes below lock, judged over six updates, with the start
codes written through the register port and a 1.25 ps step ceiling (see the note on the check run's time
steps). The settling run moved to the loop model under cocotb.

# div8 bench: first run too long for the CPU budget

The first div8 bench ran eight updates at each frequency. Its 3.2 GHz run alone took 303 CPU seconds at tt
(22 000 time points, about 14 ms a point for 220 devices), well over the three minutes a corner.

The runs now hold three updates each, chosen so that every mode and a transition into and out of each mode
is covered across the two frequencies: tracking, acquisition, standby and back to tracking at fwck, and
tracking, standby, acquisition and back to tracking at 4 GHz. The mode flops clocked by uclk were also
replaced by latches that are open while ld is high, which removed 20 devices. The bench now takes 121 to 167
CPU seconds at tt (depending on the load of the machine), 149 at ss and 103 at ff.

Both runs now hold a 2 ps step ceiling, with 1 ps kept for a run that stops with a time step too small. They
simulate 8624 time points at every corner against 16 550, and every row figure stayed the same (note on the
CPU of the small benches).

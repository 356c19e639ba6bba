# Noise bench: the 3 ps step ceiling stopped at ff

The noise bench's transients first ran at a 3 ps step ceiling, the longest that got through the uic start
of the slave line (6 ps stopped there with a timestep too small on wck). At tt and ss every run finished.
At ff (-40 C) the kick-free run, which carries the zero-charge kick sources of all three nodes, stopped at
1.04 ns with a timestep too small on wck, although the probe run of the same deck without kick sources had
finished. No kick breakpoint lay within 15 ps of that time.

The same run finished at 2.5 ps and at 2 ps, in 29 and 25 CPU s (two runs side by side). The bench now
runs every transient at 2.5 ps at every corner, so that the three corners' runs are alike.

The staggered bench's runs (117 cycles at ff, one kicked and one kick-free run) finished at 2.5 ps at every
corner.

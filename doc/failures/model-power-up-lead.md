# A launch soon after power-up reads the line short

The model's line run launches one edge at the top code and one at code 0. With the first launch 100 ps
after the supply ramp, as in the line bench, it follows the power-up settling wave down the forward chain,
which has not finished before about 400 ps. The line bench's own deck with its lead moved from 100 to 300 ps
gave 200.7 ps instead of 197.7 ps for the master at code 0 in band 0, and 49.2 ps instead of 48.0 ps for the
slave, at tt, 3.2 GHz.

The model's first launch is at 300 ps and each node's last two transitions in a launch window are taken.
The second launch waits until the first pulse and the glitch of the code change have left the line. The
first band gets a drain of 0.75 ns and a later band 1.3 times the top-code delay of the band before. That
is too short for band 0 at ss, so a run whose pulse has not cleared its window is repeated with 1.25 ns,
which costs one more line run at ss and keeps the runs at tt and ff short.

# The master line has no operating point

A deck with the full master path (three replicas and the 17-cell line) failed its operating point at tt:
gmin and source stepping failed and the transient operating point stopped with "timestep too small".
The five-cell scratch line reaches its operating point through the transient operating point. Adding `.option rshunt=1e12` did not help.

The line bench skips the operating point with `uic` and ramps vdd from 0 over 40 ps. The first WCK edge
is launched 100 ps into the run, after every node has settled.

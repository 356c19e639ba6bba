# The interp bench's end stage was not the lines' end stage

The model builds every code of a line from its tap arrivals and the interpolator's per-weight steps. The
first build took the delay from tap a through the interpolator and strobe buffer from the interp bench's
circuit, whose output carries 20 fF alone. The master's output also drives the feedback ckbuf and the strobe
drives the code register's clock pin, so the built delays at the end codes came out 0.3 to 0.95 ps shorter
than the launched delays of the same run at tt, 3.2 GHz, close to the 1 ps limit of the cross-check.

Each path now takes its end stage from the other path's launched edges in the same run (master from the
slave, slave from the master), because both drive 20 fF and one ckbuf. The end codes then agree within
0.11 ps at tt, ss and ff, and the interp bench supplies only the fraction of the tap spacing at each weight.

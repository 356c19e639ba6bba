# The line bench launched its first edge before the line had settled

The line bench launched the code-0 edge 100 ps after the supply ramp. The power-up wave was still running
through the master path then, so the code-0 delays read short: 197.7 ps against 201.5 ps settled for the
master and 1.4 ps short for the slave (tt, cells before the band repair, as found by the mismatch and
model benches, which launch later). ins_m, ins_s and insertion_error_ps carried that bias, about −0.45 ps
on the insertion error.

The first launch now comes 300 ps after the ramp. At ff the insertion error moved from +0.32 to +0.57 ps
and dmin from 137.0 to 138.5 ps (line bench, ff_0p735v_m40c, schematic, run build/sim/line-ff-lead).

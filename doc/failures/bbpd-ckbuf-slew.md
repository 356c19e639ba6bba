# ckbuf: fb copy slower than the reference copy

With a 4:4 fin first stage (p:n), the ckbuf in the fb path was 2.0 ps slower than the reference copy at tt,
3.9 ps at ss and 0.8 ps at ff. This was seen in a scratch run with both copies in place, the reference copy
on the WCK net (200 ohm source, 10 ps 20-80 % rise) and the fb copy on an 8-fin slvt inverter driving 20 fF
(35 ps rise at tt, 62 ps at ss, 20 ps at ff). The first stage switched above mid-supply, so the slow fb edge
reached its threshold late.

A 4:6 first stage brings the difference to 0.44 ps at tt, 0.41 ps at ss and 0.23 ps at ff in the same run.
Stronger pull-downs (4:7, 4:8) reverse the sign at ss (-0.9 and -1.9 ps), so 4:6 was kept as the flattest
over the corners. The bbpd bench prints what is left as buffer_mismatch_ps.

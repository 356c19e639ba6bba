# line_mismatch: the stop condition fired on the power-up pulse

With every local net at wire_factor·cwire (0.30 fF), the line_mismatch bench at ss_0p665v_110c stopped in
its first nominal run (band 0, code 128) with "no single WCK edge near the launch at 362.5 ps" (schematic,
3.2 GHz, cells of commit f0a3670). The deck stops once fb is high after the launch. Power-up sends a pulse
through the master line that holds fb high from about 250 ps, and with the doubled loads it was still high at
the launch, so the run stopped there before the launched edge was out. With the estimated loads the same pulse
had ended at 329 ps, 33 ps before the launch.

The nominal runs now arm the stop, and take fb's edge, 100 ps after the launch, which is below the shortest
master delay at any corner (about 140 ps in band 0 at ff). The seed runs already armed it three quarters of
a period after their launch. With the change the bench gave quarter_3sigma_ps 2.93 at ss, 2.28 at tt and
2.52 at ff with the doubled loads.

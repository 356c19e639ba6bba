# div8 and code_reg benches: no operating point at ff -40 C

At ff (0.735 V, -40 C) the div8 bench stopped at the first run with "Transient op failed, timestep too
small", with NaN on every node including vdd, after gmin and source stepping had both failed. The same deck
converged at tt and ss, and also with the ff models at 25 C.

A single lvt inverter reproduces it. With equal n and p fins of 3 and the input at 0 V, the operating point
converges to 0.05 V instead of 0.735 V, and with 6 fins to -2e9 V. With 1, 2, 4 or 8 fins, with unequal fins,
or with slvt devices it is correct. The option noopiter repairs the lone inverter but not the whole divider,
and neither gmin, gminsteps, srcsteps, itl1 nor rshunt helps. Changing the clock inverters of div8 from 3 to
4 fins did not help either, so the cause is in the Newton start from zero rather than in one device.

Both benches now start the transient from zero node voltages with rst_n low (`uic`), as at power-up, and the
reset state is checked when rst_n is released. Any deck that holds these cells at ff must do the same or set
initial conditions.

# dcei: no operating point at ff

The operating point of a testbench holding one dcei failed at ff (0.735 V, -40 C) with both inputs low. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the log showed NaN on every node inside the cell. The same cell converged at tt and ss, and at ff with both inputs high. Small changes (a 16-fin tail, or no yb input on the retention cell) made it converge, and others (a 24-fin tail, 4-fin common stacks) did not, so the cause is a fragile Newton path in the models at -40 C rather than one device.

`.option rshunt=1e12` did not help. `.option rshunt=1e9` and a `.nodeset` on rb and y did. The interp testbench skips the operating point (`uic`) and lets every node settle for 200 ps before the first WCK edge. Removing the retention keeper (see dcei-retention-keeper.md) made the lone cell converge at ff with both inputs low, but the testbench keeps `uic` because the failure depends on small changes. Any other deck that holds the dcei (line bench, closed loop) can meet the same failure at ff and will need the same treatment.

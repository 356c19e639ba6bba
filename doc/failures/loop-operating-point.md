# The closed-loop deck has no operating point

The first closed-loop deck at tt (every analog block on transistors, the logic cosimulated) stopped before
its first time step: dynamic and true gmin stepping and source stepping all failed, and the node voltages
came back as NaN. The latches of the detector, divider and slave register give the operating point no
unique solution, and the master line alone already failed the same way.

The deck now starts with `uic`, a power-up from zero node voltages with rst_n low for two WCK cycles, so
every latch is set by reset before the logic loads its preset codes.

# The directed checks read the monitor one update late

The first run of the sequencer testbench reported that tracking began at update 0 in every acquisition case, that no cal_fail was recorded, and that loss of lock and the clamp runs restarted nothing. The sequencer was right. The directed tasks waited for a state on the falling edge of uclk, and the per-update monitor records its figures (the update of tracking entry, of cal_fail, the restart count) on that same edge. Icarus ran the task before the monitor, so every check read the monitor's figures of the update before.

The waiting tasks now wait 1 ps after the falling edge before they read anything. With the sequencer unchanged, all checks then passed, and planted slips in the logic (no two-update hold of trial codes, no history load after the fine search, loss of lock armed before lock, no slave guard on lock, a clamp run of 15, a RESTORE into the wrong band) each failed the testbench.

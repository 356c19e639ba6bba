# code_reg bench: coarse and fine searches disagreed at the boundary

The bench finds each setup and hold boundary in two runs, a coarse one with 8 ps steps and a fine one with
1 ps steps around the coarse result, one offset on each of the 13 bits. At ss the hold test that keeps a 1
failed at 20.9 ps in the coarse run and passed at the same offset in the fine run, so the merged results did
not turn once with the offset and the bench stopped ("the check does not turn once with the offset"). The
same happened at ff. The other bits switch at different times in the two runs and move the shared gated clock
edge by about a picosecond.

The boundary is now taken from the fine run alone whenever it brackets the boundary, and from both runs
only when it does not.

# A RESTORE into a band the search would not take puts the strobe off its quarter

With the tt block data (logic_blocks run at tt_0p70v_25c, schematic, model), the random sequences of the
logic bench restored codes in any band whose master delay was within half a period of T. Five sequences
locked in band 2 or 3 between 2.58 and 3.18 GHz, where the band search takes band 0, and raised the flag
with the strobe's rising edge 5.2 to 6.8 ps early (falling edge within 3.5 ps). The logic did what it
should. At low codes of the slow bands the slave's rising edge lies further below M/4 steps than the
master's, and the quarter-error budget covers only the bands that the search can take.

From the same data, the worst edge error of a lock code in each band between 2.4 and 3.2 GHz is 3.1 ps in
band 0, 3.3 ps in band 1, 5.9 ps in band 2 and 6.6 ps in band 3 (rising edge, 2.9 GHz). The random
sequences now restore either the codes read back at the last lock or a code of the band that the search
takes for the period. A PHY must restore only codes that it read back from a lock, and the datasheet must
say so where RESTORE is described.

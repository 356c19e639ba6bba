# A RESTORE into a band the search would not take puts the strobe off its quarter

The first random sequences of the logic bench restored codes in any band whose master delay was within half
a period of T. With tt block data measured on the cells before band 0 was made faster, five sequences locked
in band 2 or 3 between 2.58 and 3.18 GHz, where the band search takes band 0, and raised the flag with the
strobe's rising edge 5.2 to 6.8 ps early. The logic did what it should. At low codes of the slow bands the
slave's rising edge lies further below M/4 steps than the master's, and the quarter-error budget covers only
the bands that the search can take.

The tt data of the present cells (tests/cases/blocks_tt.json, model) give the worst rising-edge error of a
lock code within one code, between 2.4 and 3.2 GHz, as 1.9 ps in band 0, 2.2 ps in band 1, 3.9 ps in band 2
and 7.0 ps in band 3 (code 49 at 2.725 GHz). The random sequences now restore either the codes read back at
the last lock or a code of the band that the search takes for the period. A PHY must restore only codes that
it read back from a lock, and the datasheet must say so where RESTORE is described.

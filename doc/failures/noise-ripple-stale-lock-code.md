# Noise and ripple benches: slave codes copied from an old loop run

The noise bench ran at slave codes copied from the loop bench of the CI run at 5cc7fee (15, 2 and 29 at tt,
ss and ff), and the ripple bench at code 12, the loop's slave code at tt before the wire loads were doubled.
The loop now holds 15 at tt. Neither bench checked its code, so a change to the cells could leave them at a
code the loop no longer takes.

Both benches now check the held code at the start. Three kick-free runs of the noise deck at the code and
its two neighbours give the rising strobe delay from WCK at the slave's input, and
`measure.quarter_crossing` interpolates the fractional code at which it reaches T/4. The loop moves the
slave only when |A − 4S| reaches 2.5 (`dll_ctrl`'s reset hysteresis), so the bench fails when the held code
lies 0.625 codes or more from the crossing, or when the crossing lies outside the three codes. The crossing
stands in for a quarter of the master average, so the insertion error and the lines' INL, which move the
two apart, are not part of the check.

| corner | held code | delays at S − 1, S, S + 1 (ps) | quarter (ps) | crossing | result |
|---|---|---|---|---|---|
| tt_0p70v_25c | 15 | 76.56, 78.82, 80.46 | 78.12 | 14.69 | holds |
| ss_0p665v_110c | 2 | 74.92, 76.98, 79.09 | 78.12 | 2.54 | holds |
| ff_0p735v_m40c | 29 | 77.84, 79.22, 80.72 | 78.12 | 28.21 | fails |
| ff_0p735v_m40c | 28 | 76.54, 77.84, 79.22 | 78.12 | 28.21 | holds |

At ff the table's 29 lies 0.79 codes above the crossing, so the loop would step the slave down to 28. The
table now holds 28. Both codes turn taps 3 and 4 (five and three units of eight at 29, four and four at 28),
so the kicked node list is the same 23 nodes. The ripple bench takes its band and code from the same table
and runs the same check.

The three check runs cost about 9 to 12 CPU s at tt (ripple bench 14.9 CPU s at code 12 without the check,
23.7 and 27.1 s in two runs at code 15 with it). At code 15 the ripple shift is 1.335 ps against 1.227 ps at
code 12 (schematic, tt, run by hand at 5182005 and at deec7b5). The mean delay from WCK at the slave's input is 76.68 ps against
70.64 ps.

# interp: the step into the top code was half an LSB long

The slave line reaches its top code 32 in tracking whenever the master average is 126 or more. Its launched
tables stepped from code 31 to 32 by +0.54, +0.55 and +0.50 LSB on the falling edge at tt, ss and ff
(model bench at 3.2 GHz, cells of 6260c42, schematic), and the master's table stepped from 127 to 128 by
+0.45 to +0.51 LSB. The interp bench stopped at code 24 of a master-style line and never reached either.

The bench now steps both lines to the top code. The master-style deck runs codes 0 to 32 on its five cells,
so its last cell stands for the master line's cell 16, and a second deck steps the slave line itself from
code 0 to 32 with every cell enabled. The first runs of both sequences (ss, bands 0 and 3, cells of
3ffcb4d) gave these steps into the top code, against the odd-to-even step 15→16, which has the same taps
and weights but the later idle tap:

| line, band, edge | mean step | 15→16 | 31→32 |
|---|---|---|---|
| slave, 0, fall | 2.42 ps | 2.66 ps (+0.10) | 3.75 ps (+0.55) |
| slave, 0, rise | 2.38 ps | 2.89 ps (+0.21) | 3.40 ps (+0.43) |
| slave, 3, fall | 5.52 ps | 5.41 ps (−0.02) | 6.76 ps (+0.22) |
| master-style, 0, fall | 2.42 ps | 2.65 ps (+0.10) | 3.73 ps (+0.54) |
| master-style, 3, rise | 5.47 ps | 6.23 ps (+0.14) | 6.73 ps (+0.23) |

DNL in LSB is given in parentheses. The worst |DNL| at ss was 0.549 LSB on the slave and 0.541 on the
master-style line, against the row's 0.5.

## Cause

The top code steered taps 4 and 3 with no weight on b, so its idle input was the earlier tap. At the first
code of every other pair the idle input is the later tap. The earlier idle edge couples through its 32
input fins into its own disarmed tail, which reaches y through the weak join between the tails (see the
failure note on the pair-boundary step). y then starts its edge from a higher level and crosses about
1.1 ps later than with a later idle input.

## Fix

Each line gets a dummy cell beyond its last cell. The code map's top code now turns the last cell alone and
enables every cell, and a gate in the line turns the dummy when the last cell's turn is high and the one
before it low. The dummy then hands b the later idle edge, exactly as at the first code of an even pair.
At every other code the dummy's turn is low and it returns the static levels that the line's end used to
tie. The logic keeps its ports and the model's steering follows the new map. The cost is one delay cell and
six static devices in each line.

The same runs on the mended cells gave:

| line, band, edge | 15→16 | 31→32 |
|---|---|---|
| slave, 0, fall | 2.66 ps (+0.11) | 2.66 ps (+0.11) |
| slave, 0, rise | 2.89 ps (+0.22) | 2.87 ps (+0.21) |
| slave, 3, fall | 5.41 ps (−0.01) | 5.42 ps (−0.01) |
| slave, 3, rise | 6.08 ps (+0.12) | 6.04 ps (+0.11) |
| master-style, 0, rise | 3.00 ps (+0.27) | 2.98 ps (+0.26) |
| master-style, 3, rise | 6.23 ps (+0.14) | 6.19 ps (+0.14) |

The worst |DNL| at ss fell to 0.348 LSB on the slave and 0.339 on the master-style line. The inner steps
at the end of each pair now decide it. This was the first attempt, and it met the row.

## The slave deck's loads

In the product the master's entry cells, the reference buffer and the detector also hang on wck. A run of
the slave sequence at ss in band 0 without them moved no step by more than 0.01 ps and took 107 CPU s
against 145 s, so the slave deck leaves them out.

## In CI

The model's tables needed one more change. Their first launch had been at the top code, where both last
cells turned and chain B came back from cell 15 (master) or 3 (slave), and every tap was timed from it.
With the new map chain B comes back from the dummy, so that launch (launch A) now keeps the old bits, with
the dummy off, and the table builds the top code as the first code of an even pair. Before that change a
logic_blocks run built tap 1 from launch A 41.9 to 92.2 ps off its launched arrival; after it, −0.98 to −1.05
ps, as before the dummy cells.

In the CI run at 5cc7fee (schematic, doubled wire loads) the interp bench gave interp_dnl 0.336, 0.348 and
0.347 LSB at tt, ss and ff over both lines. The step into the top code read −0.17 to +0.02 LSB at tt,
−0.05 to +0.26 at ss and −0.26 to −0.12 at ff, on both lines, every band and both edges. The loop bench's
band 0 tables at 3.2 GHz step from 127 to 128 by −0.01, +0.22 and −0.16 LSB (master) and from 31 to 32 by
−0.13 to +0.26 LSB (slave, both edges).

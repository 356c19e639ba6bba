# code_reg: aperture too wide at doubled wire loads

With every local net at wire_factor·cwire (0.30 fF), the code_reg bench on the schematic at 3.2 GHz gave
setup plus hold of 15.95 ps at ss_0p665v_110c (setup -2.10 ps, hold 18.05 ps, clk_to_q 65.9 ps), 9.95 ps at
tt_0p70v_25c and 6.94 ps at ff_0p735v_m40c, against 15 ps. The same bench at ss with wire_factor = 1 had
given 11.96 ps (setup -5.06 ps, hold 17.02 ps).

## Cause

A rising d is cut off by the master's pmos, whose gate gated_b is one gate from clk, and a falling d by its
nmos, whose gate gated follows the clk_b inverter and the nand. The four boundaries of the bench's search at
ss, printed one by one from the same decks, are given below in ps after the strobe fall at the clk pin.

| d edge | last captured, wire_factor 1 | first harmless, wire_factor 1 | last captured, wire_factor 2 | first harmless, wire_factor 2 |
|---|---|---|---|---|
| rising | 5.06 | 11.04 | 2.10 | 9.07 |
| falling | 13.03 | 17.02 | 10.10 | 18.05 |

Setup plus hold is the span from the last captured rising edge to the first harmless falling edge. The
nmos already closed about 8 ps after the pmos at the estimated loads. The doubled load on master, master_b
and master_f, whose devices have one fin, slowed the master node, so a rising d had to arrive 3 ps earlier
and the falling window grew from 4 to 8 ps. A coarse-run deck at ss with the internal nodes probed showed
gated falling through half the supply 33 to 36 ps after the strobe fall and gated_b rising through it at
21 to 24 ps.

## Attempts

Each attempt was a run of the bench's search at ss on an edited copy of the cell.

| Change | Setup plus hold (ps) | clk_to_q (ps) | Result |
|---|---|---|---|
| 2-fin input transmission gate in every bit | not measured | | dropped, the falling window moved later (hold 21.05 ps) and the hold search turned more than once |
| nand nmos stack 6 fins | 14.97 | 62.5 | too little margin |
| nand nmos 6 fins, clk_b inverter 3 fins, Np10 4 fins | 6.97 | 65.6 | clock pin within 3 % |
| as above with Np2 at 4 fins | 6.00 | 64.4 | dropped, clock pin 0.757 fF (+7.5 %) |
| as above with Np2 at 3 fins and Np11 8 fins | 7.97 | 65.0 | kept |

The wider input gate adds 26 fins to gated and gated_b, which delays the nmos closing more than it speeds
the master node.

## Fix

The fall of gated is made faster with a 6-fin nand stack (Nn8, Nn9) and a 3-fin clk_b inverter. The
inverter's extra fins come from the NOR's clk pmos (Np10, 6 to 4 fins), to hold the clock pin load, and
the narrower Np10 delays gated_b toward the fall of gated. Np11 is widened to 8 fins to win back part of
the rising q's clk_to_q, because its gate load_b is static while loading. The same probe at ss now shows
gated falling through half the supply 26 to 28 ps after the strobe fall and gated_b rising through it at
27 to 31 ps.

Results of the code_reg bench on the schematic at 3.2 GHz after the change are listed below. Every corner
gives reset_ok = 1 and gated_ok = 1.

| Corner | Setup (ps) | Hold (ps) | Setup plus hold (ps) | clk_to_q (ps) | CPU (s) |
|---|---|---|---|---|---|
| ss_0p665v_110c | -5.10 | 13.07 | 7.97 | 65.0 | 48 |
| tt_0p70v_25c | -4.26 | 9.24 | 4.98 | 48.3 | 47 |
| ff_0p735v_m40c | -2.45 | 5.47 | 3.02 | 36.2 | 55 |
| ss_0p665v_110c, wire_factor 1 | -8.06 | 13.05 | 4.99 | 56.2 | 53 |

The entry_cap bench gives the clock pin's capacitance before and after the change as follows.

| Corner | clock before (fF) | clock after (fF) | clock_idle before (fF) | clock_idle after (fF) |
|---|---|---|---|---|
| ss_0p665v_110c | 0.704 | 0.703 | 0.653 | 0.672 |
| tt_0p70v_25c | 0.786 | 0.789 | 0.736 | 0.760 |
| ff_0p735v_m40c | 0.919 | 0.925 | 0.874 | 0.902 |

The slave_reset bench at ss gives strobe_cycles 0.516 after the change, as before.

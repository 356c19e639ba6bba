# Composed slave tables misplace the pair boundary

The model builds every slave code from the tap arrivals of two launches (top code and code 0), the delay
from tap a through the interpolator and strobe buffer, and the interp bench's fractions of the tap spacing.
At ss, 2.4 GHz in band 0 the slave path was launched at fixed codes in the model's line deck, both edges,
and compared with the model bench's table on the cells of the branch's base (schematic, model bench run at
ss, 2.4 GHz, 229 CPU s).

| S | rise launched (ps) | rise table (ps) | fall launched (ps) | fall table (ps) |
|---|---|---|---|---|
| 6 | 80.12 | 79.79 | 84.32 | 83.94 |
| 7 | 82.54 | 81.81 | 86.61 | 86.16 |
| 8 | 84.71 | 84.89 | 90.42 | 90.18 |
| 9 | 86.91 | 86.62 | 92.34 | 92.09 |
| 22 | 114.77 | 114.37 | 118.87 | 118.67 |
| 23 | 117.32 | 116.49 | 121.09 | 120.85 |
| 24 | 119.21 | 119.73 | 124.72 | 124.84 |
| 25 | 121.44 | 121.44 | 126.68 | 126.78 |

The table was up to 0.45 ps off on the falling edge and 0.83 ps on the rising edge. The launched falling
step from S = 7 to 8 is 3.81 ps and from 23 to 24 is 3.63 ps, where the table gave 4.02 and 3.99 ps. The
composition scales the interp bench's curves by the line's own tap spacing at the mid-level crossings,
which differs from the interp bench's (16.8 against 17.2 ps on the falling edge of the even pair), and the
curves need not scale exactly with it. That is the likely cause, and it was not isolated further.

The rising edge also depends on the launch's history. Swapping the order of S = 6 and 7 in one run moved
the rising delay by 0.27 and 0.37 ps and the falling delay by less than 0.01 ps. The first launch after
power-up is the early one, and the top-code launch of the model's line run is such a first launch.

The bench now runs one more transient in the band it locks in, with the same deck, that launches the slave
at the end codes of every interpolator pair (0, 7, 8, 15, 16, 23, 24 and 32) after one settling launch.
Each pair of the composed tables is moved onto those launched delays, the correction running linearly
across the pair, so every step from one pair to the next is a launched one. The largest correction is
printed as anchor_check_ps.

| run (model bench, schematic) | dither_pp_ps | anchor_check_ps | anchors_cpu_s | cpu_s |
|---|---|---|---|---|
| ss, 2.4 GHz, before | 4.02 | | | 229 |
| ss, 2.4 GHz | 3.80 | 0.97 | 268 | 504 |
| ss, 3.2 GHz, before (earlier run) | 3.97 | | | |
| ss, 3.2 GHz | 3.74 | 0.94 | 217 | 418 |
| tt, 2.4 GHz (band 1) | 2.86 | 0.99 | 315 | 648 |
| ff, 2.4 GHz (band 3) | 3.03 | 0.65 | 317 | 853 |

The anchors agree with the fixed-code launches above within 0.01 ps on the falling edge. On the rising
edge they lie 0.15 to 0.4 ps later, which is again the launch history. The largest step at both rates is
still the falling edge from S = 7 to 8, so the row holds by 0.2 ps and the boundary step remains the
figure to improve in the circuit.

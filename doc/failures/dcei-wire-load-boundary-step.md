# dcei: the pair-boundary step misses the dither row at doubled wire loads

With every local net at wire_factor·cwire (wire_factor = 2), the model bench at ss missed the
specification's 4 ps dither row, although its fine step fell. Both dither figures below are the largest
slave step (model bench, schematic, band 0), and the wire_factor 1 column is the CI run.

| ss_0p665v_110c | wire_factor 1 | wire_factor 2 |
|---|---|---|
| 2.4 GHz dither_pp_ps | 3.80 | 4.07 |
| 2.4 GHz fine_step_max_ps | 3.37 | 3.14 |
| 2.4 GHz band, lock code | 0, 68 | 0, 54 |
| 3.2 GHz dither_pp_ps | 3.74 | 3.97 |

The interp bench at ss gave DNL 0.348 and INL 0.947 at wire_factor 2 (0.394 and 1.174 at 1) and a
largest band-0 step of 2.59 ps. The line bench at ss gave q0 2.38 ps (2.16 at wire_factor 1), Dm_min
285.6 ps, ins_s 71.7 ps and an insertion error of −0.23 ps.

## Cause

The model bench's anchor run launches the slave at the ends of every pair, so the steps between pairs are
launched ones. In it the largest step was still the falling edge's step from S = 7 to 8 (4.07 ps), then
23 to 24 (3.91 ps), where 15 to 16 was 2.90 ps and no step inside a pair exceeded 2.5 ps.

A copy of the anchor deck with the taps, y and the interpolator's inner nodes probed (scratch, ss,
2.4 GHz, band 0) also launched two steerings that are not codes: the taps of code 7 with all eight legs
on b, and the taps of code 15 with no leg on b. Falling strobe delays from the WCK falling edge:

| steering | delay (ps) |
|---|---|
| S = 7 | 92.76 |
| taps of 7, eight legs on b | 95.37 |
| S = 8 | 96.83 |
| S = 15 | 112.29 |
| taps of 15, no leg on b | 114.74 |
| S = 16 | 115.19 |

So the step from 7 to 8 is 2.61 ps for the last leg and 1.46 ps for tap a moving from tap 0 to tap 2
while no leg uses it. Tap b, which carries the weight at both codes, arrived 0.3 ps earlier at S = 8,
so the line did not add to the step. At 15 to 16 the idle tap b moves and costs 0.45 ps. At S = 8 y
crossed mid-level within 0.1 ps of the steering with tap a early, and the strobe still came 1.46 ps
later, because y rose more slowly above mid-level.

The common stacks (Ncp1/Ncp2, Ncn1/Ncn2) conducted only once both inputs had switched, so they helped y
from the later input onward. Inside a pair the later input carries weight, but at the first code of a
pair it is the idle input one tap later, and the help came one tap spacing late. The a device sat next to
y in both stacks, so the idle a input also switched a device on y during the edge, and the step from 7 to
8 took more of the loss than 15 to 16. With b next to y instead (attempt 1), 0.7 ps of it moved to 15 to
16. The retention cell also joins a and b, but it acts only after yb.

## Attempts

All steps below come from the probed anchor deck (scratch, ss, 2.4 GHz, band 0, schematic). The early
first launch is the rising strobe's delay at S = 32 launched 0.4 ns after power-up, less the same launch
settled, as in the model bench's line deck. The interp figures come from the interp bench at ss.

| cells | falling step 7→8, 15→16, 23→24 (ps) | early first launch (ps) | DNL, INL (LSB) | interp delay_ps |
|---|---|---|---|---|
| stacks as before | 4.07, 2.90, 3.91 | 0.84 | 0.348, 0.947 | 44.72 |
| 1. b next to y in both stacks | 3.35, 3.59, 3.20 | | 0.364, 0.995 | 45.06 |
| 2. both orders in parallel, 1 fin each | 3.77, 3.29, 3.62 | | | |
| 3. keeper y–yb–a–b, 2 fins | 2.60, 1.84, 2.44 | 1.45 | 0.360, 0.989 | 45.60 |
| 4. as 3, a and b devices 4 fins | 2.80, 1.71, 2.63 | 0.96 | 0.356, 0.982 | 45.74 |
| 5. as 3, yb devices 4 fins | 2.67, 1.89, 2.50 | 1.30 | 0.348, 0.953 | 45.88 |
| 6. as 3, all 4 fins | 2.88, 1.75, 2.71 | 0.69 | 0.343, 0.944 | 46.05 |
| 7. as 6, Cy 4.4 fF | 2.90, 1.77, 2.74 | 0.76 | 0.333, 0.911 | 46.64 |
| 8. as 7, strobe_buf nmos 15 fins | 2.87, 1.76, 2.70 | 0.77 | 0.330, 0.896 | 46.77 |

Attempts 1 and 2 only moved the loss between the two boundaries, and the first also made INL worse.

Attempt 3 removes the cause, because the keeper conducts only after yb has followed y and neither input
acts on an edge through it. The model bench at ss, 2.4 GHz then stopped on its own check, because the master's
composed delay at code 128 differed from the launched one by 1.34 ps (1 ps allowed). That check builds the
master from the slave's end stage at its top-code launch, which is the first edge after power-up, and y
was still 40 mV below vdd there with the weaker keeper (0.618 V against 0.658 V settled). The same cells
with the check raised to 2 ps in a scratch copy of the bench gave 2.72 ps of dither (391 CPU s), and
that copy was not kept. The INL of attempt 3 also rose, from 0.947 to 0.989 LSB at band 3, odd pair,
rising edge, most likely because the stacks had sped up the late-weighted codes of that curve. On
attempt 3 a 2-fin yb inverter made INL worse (1.029), and Cy at 4.4 fF or 4.6 fF brought it to 0.955 or
0.938 (the line bench at ss then gave Dm_min 289.6 ps with 4.6 fF).

Wider keeper devices (attempts 4 to 6) settle y sooner after power-up, mainly through the a and b devices,
and their drains on y work like part of Cy. With all four at 4 fins INL at ss was 0.944, but 0.776 at tt
and 0.493 at ff against 0.752 and 0.478 before. Cy at 4.4 fF (attempt 7) brought them to 0.750 and 0.476,
and the model bench at ss, 2.4 GHz gave 2.90 ps of dither (319 CPU s). It also put the slave's falling
delay 3.0 ps and its rising delay 2.3 ps later at S = 0. The loop bench judges the worse of the two
strobe edges, and the falling one would have lost 0.7 ps.

## Fix

The two stacks are replaced by a keeper of three 4-fin devices on each side, with yb next to y and a and b
towards the rail, and Cy is 4.4 fF. The strobe buffer's nmos has 15 fins instead of 14, which makes up for
the slower rising edge of y. The master's replicas hold the same cells, so they stay matched to the slave's
code-0 path.

| run (schematic, wire_factor 2) | figures | CPU |
|---|---|---|
| model, ss, 2.4 GHz | dither_pp_ps 2.87, fine_step_max_ps 2.73, band 0, lock code 50, end-code check −0.64 ps | 238 s |
| model, ss, 3.2 GHz | dither_pp_ps 2.75 (3.97 before), band 0, lock code 6 | 221 s |
| model, tt, 2.4 GHz | dither_pp_ps 2.31 (2.31 before), band 0, lock code 116 | 307 s |
| model, ff, 2.4 GHz | dither_pp_ps 3.43 (3.37 before), band 3, lock code 101 | 430 s |
| interp, ss | DNL 0.330, INL 0.896, step_max_b0_ps 2.81 | 78 s |
| interp, tt | DNL 0.273, INL 0.737 (0.324 and 0.752 before) | 70 s |
| interp, ff | DNL 0.223, INL 0.464 (0.265 and 0.478 before) | 81 s |
| line, ss | Dm_min 293.3 ps, ins_s 74.07 ps, insertion error −0.24 ps, q0 2.39 ps | 181 s |
| line, ff | Dm_min 150.6 ps, Dm_max 493.4 ps, insertion error 0.63 ps (0.67 before) | 134 s |

The largest slave step at ss, 2.4 GHz is still the falling step from 7 to 8, now 2.87 ps against 2.70 ps
for the next largest. At ff, 2.4 GHz the largest steps lie inside band 3's odd pairs, as before, and grew
with the pair span. The slave's falling delay less its rising delay, averaged over all codes of the
model bench's tables at ss, 2.4 GHz, fell from 4.82 to 4.11 ps.

The fix costs delay. At ss ins_s rose by 2.4 ps and Dm_min by 7.7 ps, which leaves 6.7 ps to the 300 ps
row, where 14.4 ps were left before.

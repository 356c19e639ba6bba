# dcei: the step into the first code of a pair was as short as 0.4 of the others

The interp bench used to measure each pair alone on fixed taps. It gave DNL 0.27, 0.33 and 0.22 LSB at tt,
ss and ff. The loop bench's own master tables (band 0, 3.2 GHz, CI run at bd0b727) showed something else at the
odd-to-even boundary 111 to 112: DNL −0.59, −0.30 and −0.94 LSB at tt, ss and ff.

The bench now steps a five-cell line, wired and enabled as the master line's first cells, through codes
0 to 24, one WCK cycle a code. Its first run on the cells of 65b5167 (tt, schematic, doubled wire loads)
gave DNL 0.605 LSB. The worst step was band 0's rising 15→16, 0.71 ps against a mean of 1.81 ps. Every
step into a pair's first code (8, 16, 24) was short, and the step after it long by about as much, so the
first code itself came out early.

The first version of the bench ended one period after its last cycle started. At ss in band 3, the
falling strobe of code 24 comes 205 ps after WCK falls, which is past that end, so the run found no
falling strobe edge. The run now goes on for 1.5 periods.

That version also read each code in the first cycle after its change. Where the line's delay passes half a
period (ss, band 3), the change into the first code of a pair comes after WCK's rising edge has entered
the line. The old turn then still passes that edge to the idle input, early. The bench now holds the
first code of each pair for one more cycle and reads the second. Its probe run changes code at WCK's
fall in each settling cycle, after the read cycle before it has left the line. It takes the latest edge
of a pair as y's edge moved by the tap spacing, because y follows the later tap once that tap carries
the legs. WCK now reaches cell 0 through a strobe buffer and 17.5 fF, as the last replica's output does
in the master line. On the fixed cells these changes moved DNL from 0.339, 0.361 and 0.327 LSB to 0.341,
0.362 and 0.328 at tt, ss and ff.

## Cause

At the first code of a pair all eight legs sit on one input, and the idle input is the later tap. At every
other code, the input that switches second carries some legs.

**The floating tail.** A scratch copy of the sequence deck (tt, band 2) steered code 16 with its idle input
moved to the earlier tap 1 and probed the interpolator:

| code 16, idle b on | tap a | y mid-level | strobe | y peak before tap a |
|---|---|---|---|---|
| tap 3 (later, as steered) | 67.7 ps | 80.4 ps | 97.8 ps | 0.72 V |
| tap 1 (earlier) | 67.9 ps | 82.6 ps | 99.8 ps | 0.79 V |

The idle input's rising edge coupled through its 32 input fins into the common pull-up tail. That tail
floats while disarmed, and it reached y through the legs of the input that had not yet switched. y rose
to 0.79 V, against 0.72 V with the idle input late (vdd 0.70 V), before its own edge and crossed 2 ps
later. So wherever the second input carries legs, y
carries the disarmed tail. At a pair's first code the second input is idle and carries no legs, so nothing
slows y there.

**The keeper's order.** The single keeper stack, y–yb–a–b, has b at the rail. When b switched first, the
node between a and b stayed on y until a switched. Swapping a and b in the keeper and in the retention
stacks (scratch copy, tt, on the cells of attempt 1) swapped the error between the boundaries:

| keeper order | 7→8 | 15→16 | 23→24 |
|---|---|---|---|
| y–yb–a–b | −0.12 | −0.44 | −0.11 |
| y–yb–b–a | −0.39 | −0.14 | −0.37 |

These are band 0 rising-edge DNL figures in LSB.

## Attempts

All figures are worst |DNL| in LSB over both edges. They come from scratch copies of the first version's
probe and sequence runs on copies of the cells (schematic, doubled wire loads, 3.2 GHz), at the bands
given. The code-0 delay is WCK to the strobe at code 0, band 0, rising edge, at ss.

| cells | tt | ss | ff | code-0 delay at ss |
|---|---|---|---|---|
| 65b5167 | 0.605 (bands 0–3) | 0.510 (0, 3) | 0.817 (0, 3) | 73.98 ps |
| 1. an arming device for each input device of each leg, 4 fins | 0.557 (0, 2) | 0.761 (0, 3) | 0.597 (0, 3) | 73.93 ps |
| 2. keeper with a and b in both orders, two branches of 2 fins | 0.446 (0–3) | 0.462 (0–3) | 0.627 (0–3) | 74.48 ps |
| 3. attempts 1 and 2 together | 0.356 (0, 2) | 0.689 (0, 3) | 0.404 (0, 3) | 74.46 ps |
| 4. attempt 2 with the common tails at 20 fins | 0.499 (0–3) | 0.480 (0–3) | 0.479 (0–3) | 78.22 ps |
| 5. attempt 2 with one tail for each input, 48 fins | 0.491 (0) | 0.276 (3) | 0.190 (1) | |
| 6. attempt 5 with the tails joined by a 2-fin device | 0.348 (0–3) | 0.391 (0–3) | 0.325 (0–3) | 71.95 ps |
| 7. attempt 6 with retention stacks of 8 and 6 fins and yb at 2 fins | 0.339 (0–3) | 0.361 (0–3) | 0.327 (0–3) | 72.36 ps |

**Attempt 1** gave each leg its own arming devices, so no large node floated on y. The boundaries moved
the other way in places, and each pair bowed into an S. At ss in band 3 the middle steps grew to 8.4 ps
against a mean of 5.4 ps. With 8-fin devices ss band 3 reached 0.834. With 2-fin devices it gave 0.484,
but the code-0 delay at ss grew by 7 ps.

**Attempt 2** removed the keeper's share of the error and left about −0.3 LSB at every boundary. At ff that
was −0.45 to −0.63.

**Attempt 4.** A narrower common tail works against the floating tail: at the first code all eight legs
draw through it at once. At 16 fins the error went the other way (+0.54 at tt); 20 fins balanced it.
However, the interpolator's delay grew by 4 ps at ss rising (6 ps falling). The master's insertion holds
four interpolators, so line_cover_low, with 6.7 ps to spare at ss, would have been lost.

**Attempt 5.** With one tail per input, each input's legs draw through their own tail, and the first
code's eight legs load one tail. At 32 fins the error was +0.86 at tt and +0.40 at ff; at 16 fins the
curve was no longer monotonic.

**Attempt 6** joined the tails through a 2-fin device. The two effects then cancel to within ±0.4 LSB at
every corner, band and edge, and the interpolator is 2 ps faster than before at ss. A 4-fin device gave
0.270 (tt, band 0), 0.369 (ss, band 3) and 0.362 (ff, band 1).

**The retention cell.** rb drives four 48-fin tails. With the 4-fin stacks of before, rb rose only 29 ps
before the next input edge (ss, band 3, code 24, falling window), against 71 ps on the cells of 65b5167.
Attempt 7 widens the retention stacks to 8 (pmos) and 6 (nmos) fins and the yb inverter to 2 fins,
which brings the margin back to 65 ps. Attempt 6 gave INL 0.97 at ss and attempt 7 gave 1.51, both in
band 3. INL is a stretch row, missed either way.

The tail capacitor was also tried. 10 fF on each common tail made the error worse (0.882 at tt), as the
floating tail's charge predicts.

## Fix

The fix is attempt 7. Each input has its own 48-fin arming tail on each side, and a 2-fin device joins
them. The keeper has two branches, one for each order of a and b. The retention cell is stronger. The
interp bench gives DNL 0.341, 0.362 and 0.328 LSB on these cells at tt, ss and ff; the datasheet and the
README give its figures with their runs.

The balance holds at 3.2 GHz, where the interp bench runs, and the model bench's runs at 2.4 GHz on these
cells met their rows (dither 3.17 ps at ss and 3.16 ps at ff). The 2-fin device under mismatch was not
simulated: the mismatch bench judges the quarter error, not the interpolator's steps.

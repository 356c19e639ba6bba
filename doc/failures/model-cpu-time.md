# The model bench is over its CPU budget

The model bench measures its blocks at the run's corner and WCK rate before the loop model runs, and the
loop bench runs the same measurement at 3.2 GHz. It holds one line run per band up to the band that the
band search takes (both paths, about 1290 devices), an interp probe and run in that band, the slave anchor
deck, the master anchor deck with WCK running (about 1300 devices with div8) and five or six detector
decks. The plan allows about 330 CPU seconds a model run. In the CI run of the whole configuration (commit
aa79a99, schematic, every core busy) it took these CPU seconds, as printed by the bench.

| run | lines | interp | slave anchors | master anchor | detector | cpu_s |
|---|---|---|---|---|---|---|
| tt, 3.2 GHz (band 0) | 102 | 36 | 54 | 114 | 59 | 371 |
| tt, 2.4 GHz (band 1) | 202 | 43 | 53 | 161 | 76 | 543 |
| ss, 3.2 GHz (band 0) | 87 | 36 | 57 | 107 | 50 | 343 |
| ss, 2.4 GHz (band 0) | 87 | 43 | 64 | 137 | 65 | 401 |
| ff, 3.2 GHz (band 1) | 164 | 31 | 40 | 119 | 44 | 404 |
| ff, 2.4 GHz (band 3) | 320 | 64 | 55 | 128 | 74 | 647 |

Device evaluation sets the cost, so a deck costs its device count times its simulated time at the 1 ps step
ceiling, whether the circuit switches or idles. The CPU time of one deck also varied by up to a factor of
two with the machine's load (the unchanged master anchor deck at tt, 3.2 GHz took 85 to 129 s), so every
CPU comparison below was run side by side at the same load.

## Accuracy check

Each changed deck was run at the corner, and the blocks and the model were built again from it and from the
stored outputs of the reference run for every other deck, so that a figure moves by that change alone. The
figures were then compared with the reference run. A lever is kept only if lock_cycles, relock_cycles, band
and lock_code stay exactly where they were, and dither_pp_ps, offset_ps, window_ps, master_anchor_ps and
flag_strobe_err_ps within 0.05 ps.

| lever | deck and CPU | figures against the reference | result |
|---|---|---|---|
| KLU beside trap in the line deck | tt, 3.2 GHz, band 0: 58.8 s to 52.6 s | node times within 0.00001 ps | kept |
| KLU in the slave anchor deck | tt, 3.2 GHz: 59.3 s to 56.1 s | none moved | kept |
| KLU in the detector decks | tt, 3.2 GHz, one refine deck: 14.6 s either way | | not kept |
| master anchor holds of three and two periods, stop half a period after the last hold | tt, 3.2 GHz: 128.7 s to 79.4 s with the lead below | master_anchor_ps +0.0001 ps (tt, 3.2 GHz) | kept |
| WCK from 100 ps in both anchor decks | 0.2 ns less in each deck | master_anchor_ps −0.0009 ps, anchor_check_ps −0.0007 ps (ss, 3.2 GHz) | kept |
| interp fractions at 3.2 GHz in the 2.4 GHz runs | 10.4 ns to 7.9 ns simulated, and no failed run at ff | master_anchor_ps +0.027 ps (tt) and +0.013 ps (ss), flag_strobe_err_ps −0.031 ps (ss) | kept |
| line deck step ceiling 2 ps, trtol 1 | 31.1 s | master table up to 2.09 ps off | not kept |
| line deck step ceiling 2 ps, chgtol 1e-17 | 49.3 s | master table up to 0.16 ps off | not kept |
| line deck step ceiling 2 ps, chgtol 1e-18, trtol 1 | 169 s | master table up to 0.67 ps off | not kept |
| line deck step ceiling 5 ps, trtol 1 | 8.2 s | the first WCK edge is not resolved | not kept |
| line deck lead 200 ps instead of 300 ps | 0.1 ns less | master_anchor_ps +1.04 ps (tt) and +0.83 ps (ss, 3.2 GHz) | not kept |
| band 0 code-0 launch one period earlier, drain and tail from the top delay | tt, 3.2 GHz: 2.16 ns to 1.68 ns | code-0 master delay −0.16 ps, slave rising edge −0.07 ps | not kept |
| detector near sweep of ±1 ps instead of ±4 ps | one refine deck fewer | offset_ps +0.074 ps (tt, 3.2 GHz) | not kept |
| detector updates of four cycles, select in cycle 2 | half the simulated time | offset_ps unchanged at tt, 3.2 GHz and −0.068 ps at ff, 2.4 GHz | not kept |

With a larger ceiling the step is set by ngspice's truncation error estimate, and no setting that saved CPU
held the line deck within 0.05 ps of the 1 ps run. The line deck's first launch runs
behind the power-up wave, and its code-0 launch depends on how long the line has idled before it, so the
line deck keeps its schedule. The detector's threshold is the midpoint of a 0.25 ps bracket reached through
refine decks whose skews follow the measured ones, so a change of 0.01 ps in a measured skew can end the
refinement one round earlier and move offset_ps by more than 0.05 ps. The detector decks are therefore
unchanged, and so is the bbpd bench.
The note on the bbpd bench's CPU time later shortened them with a finer bracket.

In the master anchor deck the code changes a quarter period after a rising edge, while that edge is still
in the line. As in the loop, that edge takes the new code, and the running decks of the note on loop model
agreement found its delay settled, so the deck now reads the last two launches of each hold at the next ref
edges. The first hold keeps its extra period for the early first edge.

Rejected bands still get a whole line run. The band search needs only the delay at code 120, which the
top-code launch alone gives, but a band is known to be rejected only after its run, and a prediction from
the band before it would have spared only band 1 at ff, 2.4 GHz.

## Result

The bench was run at every corner and rate at commit 42dab17 (schematic), at a machine load of 5 to 8. At
tt, 3.2 GHz and ff, 2.4 GHz the unchanged branch (commit 8e14693) ran beside it at the same time. The table
gives the bench's own CPU seconds. The loop bench was not run, and its block measurement is the same set of
decks as the model bench's at 3.2 GHz.

| run | before, same load (s) | after (s) | lines | interp | slave anchors | master anchor | detector |
|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz | 380 | 346 | 87 | 37 | 54 | 98 | 63 |
| ff, 2.4 GHz | 695 | 616 | 328 | 37 | 56 | 104 | 83 |
| tt, 2.4 GHz | | 419 | 141 | 35 | 53 | 104 | 79 |
| ss, 3.2 GHz | | 342 | 101 | 39 | 53 | 75 | 68 |
| ss, 2.4 GHz | | 385 | 92 | 38 | 69 | 91 | 85 |
| ff, 3.2 GHz | | 365 | 140 | 37 | 53 | 79 | 51 |

Every figure stayed where it was. lock_cycles, relock_cycles, band and lock_code are the same in all six runs,
and dither_pp_ps, offset_ps and window_ps did not move. master_anchor_ps moved by at most 0.027 ps and
flag_strobe_err_ps by at most 0.031 ps, both from the interp fractions at 2.4 GHz. end_code_check_ps at ss,
2.4 GHz changed sign (−0.180 ps against +0.180 ps), because the master and the slave's rising edge tie in
magnitude there.

The saving is about a tenth a run, most of it in the master anchor deck. The runs with two or more line runs
(tt and ff at 2.4 GHz, ff at 3.2 GHz) stay over the budget, because every band before the chosen one still
costs a whole line run. The block measurement at 3.2 GHz, which the loop bench also runs, took 336 to
359 s in these runs, against about 250 s wanted there.

In the CI run at 42bcd3d (clean clone, 8 cores, schematic) the bench took 401 and 261 CPU s at tt, 336 and 277 s at ss, and 524 and 352 s at ff (2.4 and 3.2 GHz), over the plan's 6 minutes at tt and ff, 2.4 GHz.


## Saved vectors

The line decks, the search-slave deck and the slave anchor deck now save only the vectors they write (see
the note on the loop's CPU time for the measure of what storing every node costs). The outputs of every
deck were identical to the byte, and so were the figures. The bench was run at 2.4 GHz at every corner,
before on commit deec7b5 and after on commit 9f538d2 (schematic), beside other benches at a load average
of 9 to 13.

| corner | lock_cycles | relock_cycles | dither_pp_ps | flag_strobe_err_ps | boundary_step_err_ps | cpu_s, before and after | lines and anchors CPU (s), before and after |
|---|---|---|---|---|---|---|---|
| tt | 24 | 12 | 2.309 | −1.591 | 0.178 | 454, 503 | 186, 199 |
| ss | 24 | 11 | 3.207 | −1.994 | 0.147 | 458, 352 | 177, 132 |
| ff | 30 | 11 | 3.171 | −3.140 | 0.056 | 486, 499 | 248, 241 |

The unchanged interp, master anchor and detector decks moved by −36 % to +19 % between the same runs, so
the bench's CPU here follows the load. By the storage measure the cut saves 1 to 2 s a deck, a few seconds
a bench, well short of the 60 s a corner wanted. The line deck's step ceiling, lead and schedule stay as
the accuracy check above left them.

## First hold of two periods

The master anchor's first hold now lasts two periods and reads its second launch alone, where it read the
second and third. Each corner and rate was run twice side by side at one load, with the deck at commit 9280424
(schematic, no gated launches, load average 11 to 13 on 8 cores), with the first hold of three and of two
periods. The codes are those that the block data of the logic bench give at the rate, the step ceiling 1.25 ps
at 3.2 GHz as in the loop bench and 1 ps at 2.4 GHz as in the model bench.

| corner, rate, band | codes | deck CPU, three and two periods (s) | largest move of running Dm (ps) |
|---|---|---|---|
| tt, 3.2 GHz, 0 | 55 56 60 61 63 64 | 117.5, 110.4 | 0.0005 |
| ss, 3.2 GHz, 0 | 7 8 9 15 16 | 99.3, 87.3 | 0.0048 (code 7), 0.0008 elsewhere |
| ff, 3.2 GHz, 0 | 111 112 116 117 119 120 | 133.7, 110.4 | 0.0008 |
| tt, 2.4 GHz, 0 | 111 112 118 119 120 | 165.8, 141.9 | 0.0005 |
| ss, 2.4 GHz, 0 | 47 48 52 53 55 56 | 149.5, 130.3 | 0.0006 |
| ff, 2.4 GHz, 3 | 95 96 100 101 103 104 | 173.1, 177.3 | 0.0006 |

master_anchor_ps, which takes the lock codes, moves by at most 0.001 ps, and the boundary steps by at most
0.0056 ps (ss, 3.2 GHz, 7 to 8). The cut was kept. The ff run at 2.4 GHz took longer with the cut, which is the
load. The other five saved 7 to 24 CPU s.

## Launch offset

The model's acquisition decisions take a launch offset from a deck of its own (note on the model's
acquisition launch), not from gated launches at the end of the master anchor deck. On commit 8228a1e at tt,
2.4 GHz (schematic) the master anchor deck took 95.0 CPU s, against 520.7 s with the gated launches at 9280424
and 98.8 s at 0ddc0b1, and the launch deck took 82.5 s. The bench took 391.2 CPU s against 807.7 s and 308 s.
Lock, relock, dither, flag and boundary figures were those of 9280424. The launch deck was not run at ss and
ff at 2.4 GHz, and the 30 CPU s wanted for it is not met.


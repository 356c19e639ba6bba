# model: acquisition launches later than the table

The whole loop on transistors from reset (``whole_lock`` at tt, 3.2 GHz, ``make``) locked in 25 updates
where the model on the same corner's blocks locked in 24. Both took the same band and the same coarse codes.
The fine search went 60 → 62 → 61 in the model and 60 → 58 → 59 on transistors, and tracking then brought the
transistor loop to the model's 60/61 dither one update later.

## Measured

Dm − T is fb less the nearest ref edge at the detector's pins, read from the run's record, against the
master table of ``blocks.json`` of the same bench run (band 0, anchored to Dm with WCK running).

| updates | master code | transistors (ps) | table (ps) | difference (ps) |
|---|---|---|---|---|
| band search, update 2 | 120 | 109.74 | 107.77 | +1.97 |
| zero check | 0 | −106.07 | −106.68 | +0.61 |
| coarse search | 64, 32, 48, 56 | +8.35, −48.90, −20.26, −5.62 | +6.99, −50.19, −21.54, −7.10 | +1.29 to +1.48 |
| fine search | 60, 58, 59 | +0.76, −2.53, −0.91 | −0.72, −4.02, −2.40 | +1.48 to +1.51 |
| tracking | 60, 61 | −0.70, +1.04 | −0.72, +1.06 | +0.02 |
| tracking after the +2 % step (``whole_relock``) | 56, 57 | −0.88, +0.64 | −0.98, +0.51 | +0.10, +0.13 |

In tracking the model's table and the transistor loop agree within 0.03 ps, and within 0.13 ps at 2 % off
the rate the table was measured at. In acquisition the single launched edge reaches the detector 0.6 to
2.0 ps later than the table says. In update 1 of the same run, where the line still ran at code 120 after
power-up, the running edges came at 107.65 ps, so the single launch of update 2 came 2.1 ps after the
running edges at the same code.

## Cause

The model takes acquisition decisions from the same table as tracking, which is anchored on edges that
follow others down the line. An acquisition launch is a single edge that div8 lets through dcell0's entry
gate after the line has been idle for several cycles. The block bench's isolated launches (launch A and
the code-0 launch) come up to 1.2 ps early against running edges (failure note on loop model agreement),
so the late launch is specific to the gated entry, not to an idle line as such. This was not probed
further.

## Effect

A fine-search decision within about 1.5 ps of the threshold can go the other way on transistors. At tt the
decision at code 60 (table −0.72 ps, transistors +0.76 ps) did, the search ended two codes lower and the lock
took one update more. The band search's check at code 120 and the coarse search are tens of ps from T. The
lock count stays far inside its limit (128 updates), relock and dither run in tracking, where the model
agrees, and no row's figure comes from an acquisition decision this close to T.

## Fix

The model adds a launch offset to Dm in acquisition decisions only, and tracking still reads the table. The
offset is stored in the block data as ``launch_offset_ps``, which is required and must be a number within
±20 ps. The logic bench's expected band and the loop bench's band choice take it too, against the detector's
threshold, and the loop bench fails if the band search would stop in a band that its block measurement passed
over.

The offset comes from a deck of its own (``benches/model/launch.sp``), which holds the master path alone (the
master line with its replicas and the fb clock buffer). WCK runs through the open entry gate for two periods at
the lock code below the period. The gate then shuts and opens for one edge eight periods after the last running
one, crossing half supply 32 ps after WCK falls to open and 37 ps after to close, as div8's en_m does in an
acquisition update at tt, 3.2 GHz. The line idles at the lock code above and takes the launch code three
quarters of a period before the launch, as the update clock sets it. The offset is the gated edge's delay from
WCK to fb less that of the second running edge, so the path ahead of the master and the buffers cancel. The
master anchor deck runs its holds only again.

Only the lock code below the period is launched. Dm there falls short of the period by less than a step, so a
late launch can turn its decision, as it did at code 60 on transistors. At the code above, Dm is past the period
and a late launch cannot turn it. The band search's check at code 120 and the coarse search sit tens of ps from
the period at 3.2 GHz and are not launched. At tt, 2.4 GHz the band search's code is the code after lock, 3.2 ps
past the period, and the lock code's offset is taken for it.

## Checks of the gated launch

All runs below are schematic, at tt and 3.2 GHz in band 0, with a 1 ps step ceiling.

A reference deck was built from the master anchor deck with the master's entry gate and hold on div8's own
en_m and hold_m, div8 released from reset at the second WCK edge and acq raised in update 0. It launched at
the codes below in updates 1 to 3, as the loop does in acquisition. The deck ran twice, with the codes in two
orders (about 400 CPU s each).

| code | through div8 (ps) | running edges (ps) |
|---|---|---|
| 60 | 313.171 and 313.196 | 311.604 |
| 61 | 314.749 | 313.293 |
| 120 | 421.818 | |

Gated launches at code 60 from the deck's own gate source show that the delay depends on how long the line
has idled since its last edge, and not on the hold pulse.

| launch | Dm (ps) |
|---|---|
| two periods after the previous edge | 312.037 |
| three periods | 312.527 |
| five periods | 312.968 |
| eight periods | 313.219 |
| eight periods, with a hold pulse timed as div8's hold_m | 313.223 |
| the next launch, 4.5 periods after that hold ended | 312.946 |

Eight periods come within 0.05 ps of the launches through div8. Launches two periods apart right after the holds of the master anchor deck
came 1.13, 0.95 and 0.39 ps earlier than div8 at codes 60, 61 and 120. The first reference run also showed
that changing the code from 61 to 120 on the idle line drove fb high 90 ps later and held it past the launch.

## Checks of the launch deck

The runs below are schematic at tt, 3.2 GHz in band 0, from scratch runs of the launch deck and of its
variants on this branch before commit 8228a1e, one ngspice run a line.

| form | code 60 (ps) | code 61 (ps) | CPU (s) |
|---|---|---|---|
| through div8 (reference above) | +1.567 | +1.456 | about 400 |
| three running edges, one code throughout, 1 ps | +1.633 | | 79.8 |
| two running edges, one code throughout, 1 ps | +1.634 | +1.716 | 81.1, 88.4 |
| two running edges, idle at the other lock code, 1 ps (the deck as kept) | +1.661 | +1.732 | 79.8, 86.5 |
| the same with the reference buffer and the detector on fb | +1.686 | +1.730 | 86.7, 87.6 |
| one code, 2 ps ceiling | +1.702 | | 47.5 |
| one code, 3 ps ceiling | +1.176 | | 34.1 |

At code 60 the deck comes 0.09 ps above the launches through div8. At code 61 it comes 0.28 ps above them, and
the cause was not found. The detector's load and the code change before the launch move neither code by more
than 0.03 ps. Ceilings of 2 and 3 ps moved the delays themselves by 1.2 and 3.7 ps, and ceilings of 5 and 10 ps
(also with trtol=1) stopped with "timestep too small", so the deck keeps 1 ps, and its idle costs as much as a
running period.

In the first run each stage's output was read. The gated edge's lateness grows along the whole path, 0.11 ps
after the entry gate's cell, 0.23, 0.46 and 0.69 ps after the three replicas, 0.81 ps at the line's first cell,
1.09 ps at its fifth and 1.63 ps at fb. The idle dependence does not sit in the gate and first cells, so a deck
with fewer cells would not give it.

| corner, 3.2 GHz, band 0 | code | offset (ps) | CPU (s) |
|---|---|---|---|
| tt | 60 | +1.661 | 79.8 |
| ss | 8 | +0.397 | 73.6 |
| ff | 116 | +1.959 | 79.3 |

## CPU

The launch deck simulates 11.25 periods at 1 ps, which took 74 to 83 CPU s at the three corners at 3.2 GHz and
82.5 s at tt, 2.4 GHz, against about 420 s for the gated launches at the end of the master anchor deck in the
model bench and 265 s in the loop bench. The 30 CPU s wanted for the offset is not met. The idle must last
eight periods, the ceiling cannot be raised, and the lateness builds up along every stage of the path.

## Bench runs

The model bench at tt, 2.4 GHz on commit 8228a1e (schematic) gave launch_offset_ps = +2.474 at code 118,
against +2.47 from the three gated launches in the master anchor deck at 9280424.

| model bench, tt, 2.4 GHz | 0ddc0b1 | 9280424 | 8228a1e |
|---|---|---|---|
| lock_cycles | 24 | 25 | 25 |
| relock_cycles | 12 | 12 | 12 |
| dither_pp_ps | 2.309 | 2.309 | 2.309 |
| flag_strobe_err_ps | −1.591 | −1.591 | −1.591 |
| boundary_step_err_ps | 0.178 | 0.178 | 0.178 |
| launch_offset_ps | | +2.47 | +2.474 |
| master_anchor_cpu_s | 98.8 | 520.7 | 95.0 |
| launch_cpu_s | | | 82.5 |
| cpu_s | 308 | 807.7 | 391.2 |

The loop bench at tt, 3.2 GHz on the same commit gave launch_offset_ps = +1.661 at code 60. It locked in 25
updates against 24 at 0ddc0b1, with relock 12, dither 2.305 ps, flag 1.910 ps, quarter_err 3.029 ps, agree_pct
2.015 % and 864.95 µW, all as before. Its master anchor deck took 66.9 CPU s against 331.5 s at 9280424 and
65.9 s at 0ddc0b1, its launch deck 63.8 s and the bench 804.1 s against 750 s at 0ddc0b1, where the check run
carries most of the difference.

The lock takes one update more, since acquisition now follows the gated launch as the transistor loop does.
Tracking, relock and the dither did not move. The bench at ss and ff and the model bench at 3.2 GHz were not
run on this commit.

## The whole loop with the offset

`whole_lock` at 73caa4b (`make`, tt, 3.2 GHz, schematic) measured +1.661 ps at code 60 and went through
exactly the model's master codes in every update: 120, 0, 64, 32, 48, 56, 60, 58, 59, then 59, 60, 61 and
the 60/61 dither. Both locked in 25 updates (62.5 ns) in band 0 at codes 61 and 15. The strobe at the flag was
+0.78 / +3.03 ps on transistors against +0.38 / +2.67 ps in the model. The transistor run took 3113 CPU s and
the bench 3516 s. In the CI run at 8eb156f the model and loop benches locked in 25, 24 and 30 updates at 2.4
GHz and 25, 24 and 25 at 3.2 GHz (tt, ss, ff), against 24, 24, 30 and 24, 24, 24 before the offset.

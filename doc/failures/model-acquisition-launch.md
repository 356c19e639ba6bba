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

The master anchor deck (``benches/model/master_anchors.sp``) now ends with single gated launches. After the
running holds the master's entry gate is driven from its own source, which shuts after the last running launch
and opens for one WCK edge at a time, crossing half supply 32 ps after WCK falls to open and 37 ps to close.
These are the times of div8's en_m in an acquisition update at tt, 3.2 GHz. The deck launches once at code 120
and once at each lock code, eight periods apart. Code 120 is set a quarter period after the last running
launch, and each lock code three quarters of a period before its launch with the gate shut. The launch offset
is the mean of the three gated Dm less the anchored master table at the same codes. It is stored in the block
data as ``launch_offset_ps``, which is required and must be a number within ±20 ps. The model adds it to Dm in
acquisition decisions only, and tracking still reads the table. The logic bench's expected band takes it too,
and its block measurement (``logic_blocks``) runs the same deck in the band that the band search takes.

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

Eight periods come within 0.05 ps of the launches through div8. The form first tried, with launches two periods
apart right after the holds, came 1.13, 0.95 and 0.39 ps earlier than div8 at codes 60, 61 and 120 and was not
kept. The first reference run also showed that changing the code from 61 to 120 on the idle line drove fb high
90 ps later and held it past the launch, so code 120 is launched first and set while the last running edge is
still in the line.

## CPU

The gated launches add 23.75 periods to the deck (7.4 ns at 3.2 GHz and 9.9 ns at 2.4 GHz), which costs well
over the 30 CPU s wanted for them. Because the offset grows with the idle time up to about eight periods, a
shorter spacing gives a smaller offset than the loop sees, and no spacing that held the 0.1 ps agreement with
div8 was found.

## Bench runs

The model bench at tt, 2.4 GHz (commit 9280424, schematic, load average about 13 on 8 cores) gave
launch_offset_ps = +2.47 in band 0 (gated 422.29, 418.59 and 420.74 ps at codes 120, 118 and 119 against
the table's 419.89, 416.02 and 418.29 ps). The loop bench's block measurement at tt, 3.2 GHz on the same commit,
at its 1.25 ps ceiling, gave gated 422.62, 313.66 and 315.25 ps at codes 120, 60 and 61 against 420.27, 311.78
and 313.56 ps, a mean of +1.97 ps.

| model bench, tt, 2.4 GHz | 0ddc0b1 | 9280424 |
|---|---|---|
| lock_cycles | 24 | 25 |
| relock_cycles | 12 | 12 |
| dither_pp_ps | 2.309 | 2.309 |
| flag_strobe_err_ps | −1.591 | −1.591 |
| boundary_step_err_ps | 0.178 | 0.178 |
| master_anchor_cpu_s | 98.8 | 520.7 |
| cpu_s | 308 | 807.7 |

The loop bench at tt (3.2 GHz, same commit and load) locked in 25 updates against 24 at 0ddc0b1, with relock
12, dither 2.305 ps, flag 1.910 ps, quarter_err 3.029 ps, agree_pct 2.015 % and 864.95 µW, all as before.
Its master anchor deck took 331.5 CPU s against 65.9 s.

The lock took one update more, since acquisition now follows the gated launch as the transistor loop does.
Tracking, relock and the dither did not move. The master anchor deck took 520.7 CPU s, about 420 s more than
before at this load, which CI cannot afford, so the fix is not fit to merge in this form.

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

Not made. The fix is a launched-edge offset measured on the gated entry in the block measurement (the
master anchor deck already runs the divider on WCK) and added to Dm in the model's acquisition decisions.
It changes the block benches, so the logic bench's block data must be regenerated with it.

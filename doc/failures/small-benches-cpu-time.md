# Divider, code register, slave reset and ripple benches: CPU

In the CI run at 4f11863 these benches took 121, 124 and 116 CPU seconds (`div8`, tt, ss, ff), 140, 135
and 146 s (`slave_reset`), 61, 59 and 59 s (`code_reg`) and 86 s (`ripple`, tt only). Each deck holds its
step at the 1 ps ceiling, so the cost follows the devices in the deck times the simulated time, and the
benches were cut where a figure reads nothing.

## Changes kept

- `ripple`: the strobe delay follows the supply within a WCK period, so its peak to peak comes from the
  edges nearest the supply's peak and trough. Two decks replace the whole ripple period. Each starts a
  whole number of WCK periods into the ripple with the supply at its phase there, settles for 0.3 ns and
  reads the three edges about one extreme. The middle edge must hold the largest or smallest delay of its
  window, or the bench fails. The decks simulate 2 × 1.17 ns against 11 ns, and every delay read lies
  within 0.4 fs of the same edge in the whole-period run. `delay_ps` is now the mean of the six delays
  read, 0.006 ps above the mean over the period, because the delay's curvature in the supply weighs more
  at the extremes.
- `slave_reset`: ngspice stops each run at the strobe's first rise after the WCK rising edge two periods
  after the release, which is the third edge the check needs. A start whose strobe does not run by then is
  simulated again to the full five periods. The stop condition arms on a WCK rising edge, which is a
  breakpoint already, so every edge lies within 0.01 fs of the full run. Each start simulates 7.5 periods
  against 10.
- `div8`: each run ends 17 ps after the WCK rising edge that closes its last cycle, 0.75 period earlier.
- `code_reg`: both runs end half a period into their closing preset cycle, where the last test's window
  closes.

Every figure of `div8` and `slave_reset` is the same as in the CI run at every corner. `code_reg` is the
same as in the CI run and `ripple` moves by −0.00005 ps (`shift_pp_ps`).

## Tries that moved figures

| try | result |
|---|---|
| fine `code_reg` run without its three reference cycles, on the coarse run's nominal delays (the same within 0.0002 ps) | `setup_ps` −6.10 ps against −5.10 at ss |
| the same with two unread preset cycles ahead of the tests | the same |
| fine windows about fixed centres, placed with the strobe delay measured in the reference cycles, and the coarse search only when a test does not turn inside its window | `setup_hold_ps` 6.00 ps against 4.98 at tt with the grid on whole picoseconds of measured offset, 9.00 against 7.97 at ss with it on whole picoseconds of programmed offset, as the coarse grid lies |

The first two moved one point. Bit 9 of setup_rise at ss, 5.60 ps after the strobe fall, gave q 71.504 ps
after the fall in the CI run, 0.006 ps over the 10 % pushout limit of 71.498 ps, and 71.475 ps (71.464 ps
with the presets) in the shorter run, so a run's own history decides that point. In the third, the
outcome of a bit moved by about a picosecond with the placement of the other twelve bits' d edges, which
all share the gated clock, so the figure followed the window and not the register. The fine run keeps its
references and the coarse run stays.

## What remains

`div8` reads every half cycle of both runs, and cycles 24 to 28 at 3.2 GHz hold the tracking update that
`power_uw` averages. The three periods of `slave_reset` before reset are read by `edges_before_reset_*`,
and its two periods of reset are the reset sequence.

## CPU

CPU on this machine varied by up to 60 % with the load of other work (the unchanged `code_reg` took 62 and
99 s at tt two hours apart), so each bench ran before and after the changes side by side at each corner
(runs `*-pair-tt` and `*-pair2-*`, unchanged bench at 04327af, load average 2.5 to 6). The time points
that ngspice took follow the simulated time and do not depend on the load.

| bench | time points before, after | tt (s) | ss (s) | ff (s) |
|---|---|---|---|---|
| `div8` | 16 951, 16 550 | 181.3, 182.2 | 202.2, 184.3 | 192.0, 179.5 |
| `slave_reset` | 6 528, 4 864 to 4 962 | 151.7, 92.0 | 145.8, 109.2 | 160.7, 130.9 |
| `code_reg` | 10 611, 10 287 | 99.1, 92.4 | 108.2, 98.4 | 93.7, 96.8 |
| `ripple` | 11 414, 2 454 | 62.5, 16.9 | | |

Scaled by the time points, the four benches' 1047 CPU s of the CI run at 4f11863 become about 860 s.

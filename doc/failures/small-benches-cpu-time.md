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

## Step ceilings

Most time points of the `div8`, `code_reg` and `slave_reset` decks sat at the 1 ps ceiling, where the
circuit is idle between clock edges. Each bench now runs its decks at a longer ceiling and runs a deck again
at the next shorter one when it stops with a time step too small, down to 1 ps (`spice.run_stepped`, which
the acquisition bench also uses). The tries were runs of the bench, or of its stored decks by hand, at every
corner.

| bench | ceiling | result |
|---|---|---|
| `div8` | 5 ps, 3 ps | both stopped at 1.68 ns at ff (node wck), and 3 ps with a minbreak of 20 ps at 2.6 ps |
| `div8` | 2.5 ps | the 4 GHz run got through at ff, the 3.2 GHz run stopped at 4.34 ns (node wck) |
| `div8` | 2 ps | runs at every corner, taken |
| `slave_reset` | 5 ps, 4 ps | stopped at 11 ps and 132 ps at ff (node wck) |
| `slave_reset` | 3 ps | runs at every corner, taken |
| `code_reg` | 3 ps | ran at tt and ss, stopped in both runs at ff (node clk_gate), so every ff run would pay for a stopped try |
| `code_reg` | 2.5 ps | the coarse run got through at ff with 16 % fewer time points, not tried further |
| `code_reg` | 2 ps | runs at every corner, taken |

The rows' figures before (runs `before-*`, deec7b5) and after (runs `after-*` at ebef3cf, `code_reg` runs
`after2-*` at 331feb9), all `signoff sim` on the schematic at 3.2 GHz:

| figure | limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| `div8.ok_fwck` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `div8.ok_4ghz` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `slave_reset.strobe_cycles` | ≤ 2 | 0.45045 | 0.45175 | 0.51860 | 0.51986 | 0.40678 | 0.40826 |
| `code_reg.reset_ok` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `code_reg.gated_ok` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `code_reg.setup_hold_ps` | ≤ 15 | 4.9839 | 4.9826 | 7.9713 | 7.9677 | 3.0160 | 3.0160 |

The largest move is 0.0015 cycles on a limit of 2 cycles and 0.004 ps on a limit of 15 ps. Of the figures that
no row holds, the divider's margins moved by up to 0.29 ps, its output delays by up to 0.29 ps
(`uclk_delay_ps` 60.74, 81.86 and 46.18 ps against 60.64, 81.78 and 46.01 ps at tt, ss and ff) and its power
by 0.3 %. The code register's setup and hold each moved by 0.02 ps at most and its clock-to-q delay by
0.08 ps, and `edges_before_reset_*` kept their counts. With the planted `code_reg_bit1_clear` patch applied to a
copy, the bench at 331feb9 still gave `reset_ok` = 0 at tt (run `fault-code_reg-tt`).

| bench | time points before (tt, ss, ff) | after | CPU before (tt, ss, ff) | after |
|---|---|---|---|---|
| `div8` | 16 550, 16 548, 16 548 | 8624, 8624, 8624 | 163.8, 173.5, 143.6 s | 74.0, 82.6, 62.6 s |
| `slave_reset` | 4900, 4964, 4864 | 1790, 1821, 1778 | 116.4, 103.9, 93.8 s | 40.6, 51.6, 32.9 s |
| `code_reg` | 10 287, 10 288, 10 310 | 5950, 5950, 5975 | 67.8, 81.2, 60.9 s | 42.4, 39.6, 34.2 s |

The after runs took place with a load average of 11 to 15 on the 8 cores, so the CPU columns are rough and
the time points are the firmer measure. Each bench was therefore also run before and after side by side at
tt, both at once on the same machine (runs `pairb-*` from deec7b5 and `paira-*` from 331feb9):

| bench | CPU before | CPU after | change |
|---|---|---|---|
| `div8` | 138.3 s | 76.4 s | −45 % |
| `slave_reset` | 100.5 s | 40.3 s | −60 % |
| `code_reg` | 77.0 s | 48.5 s | −37 % |
| `acquisition` | 271.2 s | 230.2 s | −15 % |

With `bbpd` and `insertion` unchanged (57.8 and 24.2 s at tt), the six benches come to 477 against 669 CPU s
at tt, 29 % less. Scaled by the time points of each deck at every corner, the six benches come to about
1380 against 2001 CPU s of the before runs, 31 % less. The `code_reg` fault run gains as its bench does. The
aim of a third is missed by a few percent, and what remains is mostly the acquisition bench (note on its CPU
time), the detector bench and the insertion bench.

## Tries that gave nothing

- Fewer saved vectors. The `slave_reset` deck of the opposite start at tt, run by hand at 1 ps, took 51.2 CPU
  s with every vector kept and 52.2 s with `.save` of the three probes, with the same 2450 time points. Only
  its memory fell (65 to 21 MB), because device evaluation sets the cost. The decks keep every vector.
- `bbpd` and `insertion`. Both run at 1 ps, and their rows allow little movement (0.05 ps for the mode gap
  and for the insertion match). Their decks also come from `detector.py` and `line.py`, which are block data
  sources of the logic bench's cases, so any change there would call for new block data at every corner.
  Neither bench was changed.

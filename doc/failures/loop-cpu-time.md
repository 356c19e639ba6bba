# The whole transistor loop is too slow for CI

The whole loop (1558 BSIM-CMG devices) from eight steps off locked at tt, but the 18 updates to lock and
hold (47 ns at a 1 ps step) took 2831 CPU seconds, and 20 updates took 3157 s at ss. A step of 2 ps halves
the time but lengthened a 100-stage inverter chain by 2 %, which is too much for the quarter error.
Device count is the only other lever, and the three replicas of the slave's code-0 path alone hold 426
devices that the design needs.

CI runs the `loop` bench in the specification's two-run form: a settling run on bench-side models fitted to
the line bench at the corner, and a transistor run of five updates started at the lock code (about 15 CPU
minutes). The whole transistor loop stays a make target, `make loop-direct`, whose results are recorded.

The transistor run later moved to a start three codes below lock, judged over six updates, with the start
codes written through the register port and a 1.25 ps step ceiling (see the note on the check run's time
steps). The settling run moved to the loop model under cocotb.


## Five updates, six only when the codes have not turned

In the CI run at commit aa79a99 (schematic, 3.2 GHz) the `loop` bench took 974 CPU seconds at tt, 889 s at
ss and 1045 s at ff, of which the block measurement took 336, 315 and 370 s and the transistor run nearly
all the rest. Every transistor run went for six updates.

From N codes off, Dm − T peaks at update N + 1 when the transistor crossing lies before the lock code, and at
update N + 2 when it lies past it, because the loop then goes one code beyond. The agreement figure needs two
updates from the peak on, and the hold needs the code after it. From three codes off, five updates are
therefore enough only when the crossing lies before the lock code, and which case holds is known only from
the run. The model's table cannot tell in advance, since an error of a fraction of a step moves its lock
code (at ss the anchor of the fourth model attempt moved it from 19 to 18).

The check deck now pauses the transient after five updates (38.0 WCK cycles), reads the master code from the
mc nets and resumes through a sixth update (to 46.0 cycles) only when that code lies four codes from the
start, as it does when every update has moved the same way. The judge takes the five or six updates that
the record holds, so a run that has not turned fails as before. The run also ends half a cycle after the
sampled cycle of its last update, where it had ended a whole cycle after it.

The records of the CI run were cut at 38.0 cycles and judged in five updates, as a check of what moves.

| corner, start | master codes, five updates | agree_pct, six and five | rise and fall quarter errors (ps) | power, six and five (µW) |
|---|---|---|---|---|
| tt, 71 (three off) | 71 72 73 74 73 | 12.15, 12.15 | −0.180, 3.022 in both | 762.75, 762.45 |
| ss, 21 (two off) | 21 20 19 18 19 | 3.32, 3.32 | 0.814, 4.494 in both | 609.21, 609.33 |
| ff, 98 (two off) | 98 99 100 99 100 | 50.0, 50.0 | 0.727, 2.903 in both | 1034.91, 1034.91 |

The count, the signs and the hold gave the same verdicts at every corner, and check_decisions falls from 5
to 4. The quarter errors and the power are now taken over updates 3 and 4 instead of 4 and 5, which hold the
same two codes of the limit cycle at every corner. The quarter errors did not move by 1 fs, because the slave
code is the one RESTORE loads, and the power moved by 0.3 µW at most.

The pause inserts a breakpoint, after which the step restarts small. The paused tt run below matched the CI
record at every time point before the pause. The ff deck was also run once with its condition changed so
that it resumed, against the same deck run straight through. The two records agreed within 1 fs on every
Dm − T and 0.1 fs on both quarter errors, and the power differed by 0.001 µW.

Two pairs of check decks were run side by side, each pair at one load, with the CPU taken from
`/usr/bin/time` on ngspice. At ff the six-update deck ran to 46.5 cycles next to the same deck ending at
38.0 cycles, whose record matched the longer one at every time point but its last. At tt the CI run's own
deck ran next to the paused deck of the tt run below.

| run (schematic, 3.2 GHz) | time points | CPU (s) |
|---|---|---|
| ff, six updates, 46.5 cycles | 12220 | 609 |
| ff, five updates, 38.0 cycles | 9991 | 508 |
| tt, CI deck, six updates, 46.5 cycles | 12224 | 737 |
| tt, paused after five updates | 9996 | 629 |

The whole bench was then run at each corner with `signoff sim` on commit 7648a08 (schematic, 3.2 GHz,
deck_cpu_s as printed) beside the runs of other benches, at a load average of 3 to 7 on 8 cores.

| corner | updates | check run time points, CI and this run | deck_cpu_s, CI and this run | blocks_cpu_s, CI and this run |
|---|---|---|---|---|
| tt | 5 | 12224, 9996 | 974, 956 | 336, 312 |
| ss | 5 | 12218, 9991 | 889, 871 | 315, 324 |
| ff | 5 | 12219, 9992 | 1045, 1061 | 370, 416 |

CPU seconds on this machine move with the load by up to half, as the blocks_cpu_s column shows for the same
work (241 s at ff in an earlier run of the same blocks), so the side-by-side pairs are the measure of the
saving. The check run's time points fall by 18 % and its CPU by 15 to 17 %, about 100 CPU seconds a
corner. The master anchor deck now runs at the check run's 1.25 ps step ceiling (see the note on model
agreement), which cuts its time points by 19 % at ff (2672 to 2161) and its CPU by about as much.

In the CI run at 42bcd3d (clean clone, 8 cores, schematic) the bench took 813 CPU s at tt, 761 s at ss and 882 s at ff, inside the plan's 25 minutes a corner.


## Where the check run's CPU goes, and saved vectors

The settling run is a cocotb test of the logic around the loop model, and at tt it took 1.2 s of wall time
with its build, so the transistor check run carries nearly all of the 405 CPU seconds of the two runs.
A 2 ns piece of the tt check deck from power-up was run with ngspice's `rusage all`.

| item | value |
|---|---|
| time points | 1706, against 1600 at the 1.25 ps ceiling |
| Newton iterations | 6308, 3.7 a time point |
| matrix load (device evaluation) | 91 % of the analysis time |
| factorisation, solve, truncation error | 3.4 %, 0.9 %, 2.3 % |

The load time covers the BSIM-CMG devices, the bridges and the cosimulated logic together, and ngspice does
not split it, so the share of the cosimulation was not measured on its own. The tt record of the before run below
holds 9992 time points for 38 WCK cycles, against 9500 at the ceiling. Of its 807
steps shorter than the ceiling, about 760 follow the four corners of the WCK pulse in each cycle, where
ngspice restarts the step at a tenth of its size. The lead before the first update is 2.5 of the 38 cycles
(reset for two cycles, then half a cycle to the update clock edge that writes the start code). In the tt
record fb − ref holds to 1 fs from the second reference edge after that write, so the first sampled cycle
is settled. A reset one cycle shorter would save 2.6 % of the run, but it moves the power-up against the
first update and was not run.

ngspice keeps every node voltage and branch current at every time point unless the deck names the vectors
to keep, which for the check deck (4786 unknowns) is about 48 million values. The check deck, the line
decks and the slave anchor decks (with the search-slave deck) now save only the vectors they write. The
simulation is the same, so the outputs did not change. In the runs below every deck output file of the
block measurement and of the check run (81 files over the loop and model benches at three corners) was
identical to the byte before and after, and so was every figure.

Each bench was run with `signoff sim` at every corner, before on commit deec7b5 and after on commit
9f538d2 (schematic, 3.2 GHz). The before and after runs at ss and ff ran side by side with each other
and with other benches, at a load average of 9 to 13 on 8 cores.

| corner | locked | quarter_err_ps | agree_pct | power_uw | boundary_step_err_ps | deck_cpu_s, before and after | check run CPU (s), before and after |
|---|---|---|---|---|---|---|---|
| tt | 1 | 3.029 | 2.015 | 864.95 | 0.134 | 1041, 992 | 681, 620 |
| ss | 1 | 2.370 | 4.482 | 703.30 | −0.076 | 963, 853 | 613, 562 |
| ff | 1 | 2.422 | 6.121 | 1160.3 | 0.190 | 1069, 814 | 677, 531 |

The check run's CPU is deck_cpu_s less the block measurement and the model runs. The model rows of the
bench (lock 24, 24, 24 updates, relock 12, 10, 12, dither 2.305, 3.157, 1.767 ps and flag 1.910, −3.220,
0.317 ps at tt, ss and ff) did not move either. The blocks that were not changed (interp, master anchor,
detector) moved by −30 % to +25 % between the same runs, so these CPU differences are mostly load. The
saving itself was measured on a deck that does little but store, an RC ladder of 4800 nodes over 10070
time points, run twice each way in turn: 28.7 and 21.8 s with every vector kept against 15.5 and
13.6 s with two. The check deck stores about as many values, so the cut is worth about 10 CPU s a check
run (1.5 to 2 %), and 1 to 2 s a line or anchor deck. It also cuts the memory of a check run from about
400 MB to under 50 MB (a 2 ns piece went from 105 to 41 MB). The cut is taken.

A behavioural WCK source with the same linear edges, which sets no breakpoints, was tried on the check deck
(with the saved vectors) at tt and ff against the records of the before runs, judged with the bench's own
code on the same block data. It cut the time points by 4.6 % (9992 to 9532 at tt, 9997 to 9535 at ff), but
the tt run stopped with "timestep too small" at the pause after five updates, and at ff agree_pct moved
from 6.12 to 7.96 %, more than 0.05 of its limit, because Dm − T moved by up to 0.15 ps. The master anchor
deck, whose offset the model carries, keeps the pulse source. The cut is not taken.

The target for the loop bench (about 600 CPU s a corner at the speed of 0ddc0b1) is not met by these cuts.
The check run costs its 9500 time points at the ceiling times 3.7 iterations of 1558 devices, and each
lever that would change one of these factors is either refused above (the step ceiling, fewer updates) or
moves the agreement figure.

## Master anchor deck

The master anchor's first hold is now two periods, read at its second launch. At 3.2 GHz with the loop bench's
1.25 ps ceiling the deck took 110.4 against 117.5 CPU s at tt, 87.3 against 99.3 s at ss and 110.4 against
133.7 s at ff, with running Dm moved by at most 0.005 ps (table in the note on the model bench's CPU time). The
launch offset for the model's acquisition decisions comes from a deck of its own (note on the model's
acquisition launch). On commit 8228a1e at tt (schematic) the master anchor deck took 66.9 CPU s, against 331.5 s
with gated launches at its end at 9280424, and the launch deck 63.8 s. The bench took 804.1 CPU s against 750 s
at 0ddc0b1, with the same figures but one update more to lock.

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

## Master anchor deck

The master anchor's first hold is now two periods, read at its second launch. At 3.2 GHz with the loop bench's
1.25 ps ceiling the deck took 110.4 against 117.5 CPU s at tt, 87.3 against 99.3 s at ss and 110.4 against
133.7 s at ff, with running Dm moved by at most 0.005 ps (table in the note on the model bench's CPU time). The
launch offset for the model's acquisition decisions comes from a deck of its own (note on the model's
acquisition launch). On commit 8228a1e at tt (schematic) the master anchor deck took 66.9 CPU s, against 331.5 s
with gated launches at its end at 9280424, and the launch deck 63.8 s. The bench took 804.1 CPU s against 750 s
at 0ddc0b1, with the same figures but one update more to lock.

# line_mismatch: the band at ff and the falling strobe edge

The mismatch bench finds the lock code from nominal runs of the master line, then runs the nominal seed and
20 seeds of threshold offsets at that code with every WCK edge entering both lines. Each run gives the
master delay Dm (fb less ref) and the slave delay Ds of a WCK edge, and the row quarter_mismatch judges the
quarter error Ds − Dm/4. Two faults were found in it.

## Band

The bench passed over a band whose code-128 delay less 20 ps missed the period, which is the loop model's
margin test. The band search of the logic instead takes the first band whose master delay at the search
code (120) reaches the period. At ff the two tests disagree. Band 0 gives 318.66 ps at code 120 and
329.41 ps at code 128 against the period of 312.5 ps, so the band search takes it and the margin test did
not. The bench measured band 1 at code 87 (slave code 22), while the logic, the loop bench and the model
lock in band 0 at code 116 (slave code 29).

Every band is now run at the search code first and judged by the band search's own test (`searched`). A
band passed over costs that one run. The band taken is then run at codes 128 and 0, and the lock code is
read off the straight line between them as before. At ff the bench now measures band 0 at code 116 with
three nominal runs, as many as before. At tt and ss the band taken needs one nominal run more (code 120).

## Falling strobe edge

The seed runs measured the rising strobe edge alone, while the row must judge the worse of the two edges.
Each seed run now goes on past the falling WCK edge half a period after the measured rising edge, until
fb has fallen below a quarter of vdd. The falling edge's Dm is fb less ref on falling crossings, and its Ds
is the falling strobe crossing. Its fb window opens three quarters of a period after its launch, as the
rising edge's does, because the fb fall of the first WCK edge lands just after the falling launch. The
falling edge ahead of the rising launch would have cost no simulated time, but it is the first edge after
power-up, which comes out short (see the note on the first edge after power-up).

Each edge's error is taken against the master delay of the same edge, so the master's difference between
its rising and falling delays is not counted. In the nominal run the falling strobe edge lands 2.22 ps
after T/4 at ff and 2.80 ps at tt, while its error against the master is +0.66 ps and +0.15 ps.

quarter_3sigma_ps is now the larger of the two edges' |mean ± 3σ|. The mean, sigma, nominal error, master
sigma and slave sigma of each edge are figures of their own (suffixes `_rise_ps` and `_fall_ps`), and
worse_edge is 0 for the rising edge and 1 for the falling edge.

At the lock code the master's falling delay is longer than its rising delay (318.75 ps against 312.41 ps
in the nominal run at ff). The first run of the change kept the rising edge's stop, 25 ps past one period
after the launch, and seed 2 reached it before its fb fell (Dm 321.59 ps). The stop is now 75 ps past one
period after the falling launch. That costs nothing, because a seed run ends once fb has fallen.

The table of seed 0 at ff was read to check the pairing. WCK crosses vdd/2 falling at 59.5 ps, rising at
215.7 ps and falling at 372.0 ps. fb falls at 137.4 ps (power-up), at 384.2 ps (the edge that fell at
59.5 ps) and at 698.3 ps. The falling window opens at 606.4 ps, so only the fb fall at 698.3 ps is paired
with the launch at 372.0 ps (ref falls at 379.6 ps, Dm 318.75 ps), and the strobe falls at 452.4 ps
(Ds 80.35 ps). The rising crossings are those of the rising edge alone: seed 5's deck at ff, run with the
old stop, gave the same Dm and Ds to the last digit.

The first form of the change took each edge's error against the master delay of the same edge. The loop
locks the master's rising delay to the period, though, and the falling strobe edge lands against that. In
the nominal runs the master's falling delay is 6.3 ps longer than its rising one at ff, so the falling
strobe came out 2.22 ps after T/4 at ff and 2.80 ps at tt where the first form counted +0.66 and +0.15 ps.
Both edges' errors are now Ds less a quarter of the rising Dm of the same run. The figures below are from
the first form; the CI run gives those of the present one.

## Figures

The bench before the change (3ffcb4d) and after it (ce894ed) was run by `signoff sim` on the schematic at
3.2 GHz. At ff the bench before the change ran beside the first run of the change, and at tt both benches
were run side by side.

| figure | ff before | ff after | tt before | tt after |
|---|---|---|---|---|
| band | 1 | 0 | 0 | 0 |
| lock code (slave code) | 87 (22) | 116 (29) | 60 (15) | 60 (15) |
| rising edge mean, sigma (ps) | +0.977, 0.554 | +0.281, 0.507 | +0.620, 0.684 | +0.620, 0.684 |
| rising edge \|mean ± 3σ\| (ps) | 2.638 | 1.802 | 2.672 | 2.672 |
| falling edge mean, sigma (ps) | | +0.816, 0.729 | | +0.077, 0.922 |
| falling edge \|mean ± 3σ\| (ps) | | 3.002 | | 2.843 |
| quarter_3sigma_ps | 2.638 | 3.002 | 2.672 | 2.843 |
| nominal runs, seed runs | 3, 21 | 3, 21 | 2, 21 | 3, 21 |
| deck_cpu_s | 697 | 991 | 559 | 728 |

The falling edge is the worse one at both corners. At ff its mean error is larger, and the master's sigma
on it is 1.37 ps against 0.96 ps on the rising edge. At tt the master's falling delay is 11 ps longer than
its rising delay (323.08 ps against 311.93 ps, nominal), and the falling error has the larger sigma. At tt,
where the band is unchanged, the rising edge's figures are those of the bench before the change to the
last digit.

## CPU time

A seed run now ends at about 0.70 ns instead of 0.54 ns, with 640 time points instead of 492 at ff and
514 instead of 393 at tt. Seed 5's deck at ff took 43.4 CPU s, and 32.5 s with the rising edge's stop, so
the falling edge adds a third to every seed run, about 230 s over the 21 seed runs at ff. The rest of the
growth at ff comes with the band. At code 116 one master cell is idle against five at code 87, so a seed
run holds 1246 matched transistors against 1150. At tt the code-120 run adds about 45 s and the falling
edge the rest. A second run of the changed bench at ff took 1023 s with the same figures. The bench is
now above 10 CPU minutes at tt and ff.

## In CI

The CI run at 5cc7fee ran the present form on the cells with the dummy beyond each line (schematic, 3.2 GHz):

| figure | tt | ss | ff |
|---|---|---|---|
| band, lock code (slave code) | 0, 60 (15) | 0, 9 (2) | 0, 116 (29) |
| rising edge: mean, sigma, \|mean ± 3σ\| (ps) | +0.62, 0.68, 2.67 | −1.37, 0.74, 3.57 | +0.26, 0.51, 1.78 |
| falling edge: mean, sigma, \|mean ± 3σ\| (ps) | +2.87, 0.59, 4.64 | +1.75, 0.64, 3.67 | +2.33, 0.56, 4.02 |
| quarter_3sigma_ps | 4.64 | 3.67 | 4.02 |
| cpu_s | 731 | 619 | 905 |

The falling edge is the worse one at every corner, by about a quarter of the master's difference between
its edges (11.2, 17.3 and 6.3 ps in the nominal runs).

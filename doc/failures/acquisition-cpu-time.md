# The acquisition bench is over its CPU budget

The acquisition bench was planned at three CPU minutes a corner. Its deck holds the master path, the divider,
the detector, both clock buffers and the slave's entry cell (1136 devices). At a 1 ps step it took 40 ms of
CPU a time point at tt, with 3.6 Newton iterations a point and nine tenths of the time in device loading, so
one update of 2.5 ns cost about 95 CPU seconds. The first trial, reset and one launch (5.3 ns), took 182 s.

The divider lets one WCK edge into the master path an update in acquisition and selects the detector in cycle
2, so every decision costs a whole update, and the first launch follows the update in which the divider takes
acq. Longer steps were tried to cut the cost of the idle cycles. A maximum step of 3, 5 or 10 ps stopped with
"timestep too small" within the first 300 ps, with trap and with gear, and on the master path alone at 5 ps.
KLU and device bypass saved at most a tenth. A maximum step of 2 ps runs through, at 22 CPU seconds a
nanosecond at tt.

The bench now runs its nominal decks and the acquisition deck at a 2 ps maximum step, and runs a deck again at
1 ps when it stops short. The decisions are judged against arrivals measured in the same run, so an error of
the step moves the truth and the decision together. Five launches (two codes each side of the period and one
long launch) and the update before them take 15.5 ns. On the repaired line cells the bench took 361 CPU
seconds at tt and 371 s at ss, of which 72 s and 50 s were the nominal decks. At ff the 2 ps step stopped in
the band 0 range deck (at 1.28 ns) and in the acquisition deck (at 3.69 ns), both ran again at 1 ps, and the
bench took 891 s. The budget is missed by a factor of two at tt and ss and of five at ff. Two launches fewer
would save about 110 s at tt, and starting the divider in acquisition from initial conditions instead of reset
about 45 s. Neither was taken, because each drops part of what the bench is there to show.

## The 2 ps step at ff

Both ff stops were run again from their stored decks and stopped at the same time. Under `set ngdebug` the
solution turned to NaN in the first try of a step, and every shorter try started from it, so the step fell to
2.5e-24 s whatever the tolerances. The band 0 range deck still stopped at 1.477 ns with KLU, looser reltol,
abstol and vntol, itl4 of 100, gmin of 1e-10, other pivot tolerances, rshunt or cshunt. Two causes were found.

About 5 ps after each WCK fall the slave entry cell's returns fall. The deck left the cell's outputs bare, so
their 16-fin pull-downs drove only a wire load, and a 2 ps step across that edge failed (node wck, at 0.48,
0.79, 0.88, 1.10 and 3.69 ns in the runs tried). The outputs now carry the gate loads of the slave's cell 1
and interpolator as MOS gate capacitance. On the band 0 range deck at tt this moved no edge of wck, ref or fb
by 1 fs.

Each source corner is a breakpoint, after which ngspice restarts at a tenth of the step in first order and
doubles it back. In the band 0 range deck the entry gate source's corner at 1.474 ns fell just before a fast
return edge at the end of the line, and the regrown step failed at 1.477 ns, with the loads in place too. A
minbreak of 20 ps, longer than the 18 ps source edges, keeps the sources from setting breakpoints. The
sources are still exact at every time point, and every deck now runs at the 2 ps ceiling throughout, with
8 % fewer time points than before.

Two other mends were dropped. Gear ran through at 2 ps but moved every skew by +3 ps at tt against the 2 ps
trap run and by +5 ps at ff against the 1 ps one. A chgtol of 3e-16 C let the truncation-error check shorten
the step through fast edges. It got the band 0 range deck past 1.477 ns once, but a full run with it stopped
after WCK falls (band 1 range deck and acquisition deck), and a later one at 1.477 ns again.

## CPU time and accuracy after the mends

The reference is the CI run of commit aa79a99. The new runs are `signoff sim` of this bench on the
schematic at 3.2 GHz, one corner at a time with the loads, KLU and the minbreak, and none ran a deck again.
CPU is the bench's own cpu_s figure. Both sets were taken on a shared 8-core machine, the new ones with a load
average of 5 to 7, so CPU compares only to about 15 %, while the time points compare exactly.

| corner | reference CPU | reference time points | new CPU | new time points |
|---|---|---|---|---|
| tt | 369 s | 10407 | 340 s | 9603 |
| ss | 363 s | 10409 | 390 s | 9605 |
| ff | 796 s | 23092 | 402 s | 10605 |

The ff reference includes the two stopped runs and the two runs at 1 ps. At the reference run's CPU per
time point the new runs come to 340 s at tt, 335 s at ss and 366 s at ff. The budget of about 330 s is
still missed at ff, which needs the range decks of bands 0 and 1, and narrowly at tt and ss.

Every decision was right at every corner, all five were judged and the launched codes were those of the
reference run.

| figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| short margin (ps) | 3.07 | 2.80 | 3.71 | 3.61 | 6.51 | 4.09 |
| long margin (ps) | 3.41 | 3.77 | 4.48 | 4.61 | 1.45 | 3.94 |
| fine step (ps) | 1.641 | 1.651 | 2.115 | 2.119 | 1.860 | 1.865 |
| long launch (T) | 2.0894 | 2.0896 | 3.0642 | 3.0646 | 1.4661 | 1.4750 |

At tt and ss every skew moved by +0.07 to +0.36 ps, all of it from the minbreak. On the band 0 range deck at
tt it moved fb by +0.003 ps at code 0 and +0.31 ps at code 128 and ref by up to −0.13 ps, while a 1 ps
ceiling moved fb by −0.94 and −2.07 ps against 2 ps. The ff reference came from the 1 ps runs. A 2 ps run of
the same deck with chgtol at 3e-16 C read every skew 2.0 ps later, and the minbreak and loads add 0.45 to
0.8 ps. The margins therefore hold to 0.4 ps at tt and ss. At ff they carry the 2 ps step's bias of about
+2.5 ps against 1 ps, as those of tt and ss already did.

In the CI run at 42bcd3d (clean clone, 8 cores, schematic) no deck ran again at 1 ps, and the bench took 302 CPU s at tt, 280 s at ss and 373 s at ff, still over the plan's 3 minutes.

## Three launches and one range deck

In the CI run at 4f11863 the bench took 450, 454 and 465 CPU s at tt, ss and ff, of which the nominal decks
took 76, 74 and 79 s. It simulated 9604 time points at tt (range deck 1002, span deck 816, acquisition deck
7786), and every time point of the acquisition deck but the first nine and the last sat at the 2 ps
ceiling.

The quiet stretch of an update cannot run at a longer step than the launch. ngspice holds one step ceiling
for a run and reads it again from the analysis on every resume. A ceiling of 3 ps or 5 ps for the whole
five-launch deck, with the loads and the minbreak in place, stopped with "timestep too small" at 4.14 ns
(node xdetector.set_y) and 0.27 ns (node wck) at tt.

Three changes were made instead:

- The acquisition run launches the nearest code on each side of the period and the long launch, which is
  the least that the row names. The run ends at 33.8 periods instead of 49.8.
- The span deck is dropped. A straight line through codes 0 and 128 of the range deck gives codes 56.17,
  5.64 and 111.29 at tt, ss and ff against 56.05, 5.60 and 111.27 from the span deck, and places the same
  codes, because the launches stand 1.5 codes clear of the estimate and the acquisition run measures each
  launch itself.
- The range deck ends at the first fb rise past 0.8 vdd from a quarter period after the second launch's
  reference edge (`stop when`). Its time points up to the stop are those of the full run, value for value.

With the codes set before the first launch chosen as in the note on code history, every code and decision is
that of the CI run at 4f11863, and every skew lies within 0.03 ps of it (runs `final-*`, `signoff sim` at
each corner, schematic, 3.2 GHz, commit b812451).

| corner | time points | CPU | of which nominal decks |
|---|---|---|---|
| tt | 6143 | 328 s | 29 s |
| ss | 6226 | 344 s | 46 s |
| ff | 6108 | 359 s | 40 s |

The machine was shared with other runs and its speed changed by about 30 % within the hour, so the CPU
column compares only roughly with CI. Run side by side at tt, the bench at 04327af took 551 CPU s and the new
one 358 s, a ratio of 0.65. At the CI run's CPU per time point (42 ms in the nominal decks, 48 ms in the
acquisition deck) the new bench comes to about 290 s at tt.

That misses the aim of 250 s. Reset and update 0 take 9.3 of the 33.8 periods, because div8 takes acq only
in cycle 4 after reset, and starting the divider in acquisition from initial conditions would save about
60 s a corner. It was not taken, because it drops the divider's entry into acquisition and changes the
start-up on which the skews depend. The fine step (`step_ps`) now comes from two codes instead of four and
read 1.754, 2.426 and 1.143 ps against 1.792, 2.443 and 1.277 ps. It only sets the half step inside which a
decision is not judged, and every skew lies more than 2.2 ps from the period.

## The long launch first

In the run at deec7b5 the acquisition deck simulated 33.75 periods, and the last 5.25 of them only waited
for the uclk rise at which the logic takes the third decision. The long launch now goes first, in update 1,
and the nearest codes below and above the period follow in updates 2 and 3. The last launch arrives about a
period after it leaves, so its decision is read two periods after the launch, half a period after the
detector's retiming edge, and the run ends a quarter period later, at 28.5 periods. The first two decisions
are still read at the next uclk rise. Each arrival must still be the only fb rising edge in its window,
which for the last launch closes where its decision is read. The launched codes, the bands and the corners
are those of the run before.

The short launch now follows the long launch's code (band 3, code 128 at every corner) instead of the code
above the long launch in its own band. The band change leaves one fb pulse in update 2, which comes more than
a cycle before the launch and is counted in the `settled` column. Runs are `signoff sim` of this bench at
each corner (schematic, 3.2 GHz), `before-*` at deec7b5 and `after-*` at ebef3cf.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| correct | 1 | 1 | 1 | 1 | 1 | 1 |
| short margin (ps) | 2.991 | 3.035 | 6.282 | 6.173 | 2.748 | 2.815 |
| long margin (ps) | 3.905 | 3.912 | 2.997 | 3.017 | 3.849 | 3.851 |
| fine step (ps) | 1.724 | 1.737 | 2.320 | 2.297 | 1.649 | 1.666 |
| long launch (T) | 2.2392 | 2.2393 | 3.2787 | 3.2788 | 1.5777 | 1.5777 |

The short launch moved by up to 0.11 ps (ss), inside the 0.35 ps that the note on code history gives for the
code set before a launch, and every other skew by 0.03 ps or less.

| corner | time points before | time points after | CPU before | CPU after | nominal decks before | nominal decks after |
|---|---|---|---|---|---|---|
| tt | 6141 | 5321 | 206.8 s | 238.6 s | 23.8 s | 39.3 s |
| ss | 6222 | 5402 | 279.1 s | 224.4 s | 34.7 s | 42.5 s |
| ff | 6108 | 5288 | 269.3 s | 229.1 s | 30.3 s | 39.2 s |

The acquisition deck itself went from 5287 to 4467 time points at every corner, 15.5 % fewer. The nominal
decks are the same in both runs, so their CPU shows how far the machine's load moved between the two sets (the
load average was 11 to 15 during the after runs). At the before runs' CPU per time point the bench comes to
about 178 s at tt, 241 s at ss and 232 s at ff, 14 % less. Run side by side at tt, both at once on the same
machine, the bench at deec7b5 took 271.2 CPU s and the bench at 331feb9 230.2 s, 15 % less (runs
`pairb-acquisition-tt` and `paira-acquisition-tt`), with the figures of the table above.

A 3 ps or 5 ps ceiling was not tried again, since both stopped at tt before (section above).

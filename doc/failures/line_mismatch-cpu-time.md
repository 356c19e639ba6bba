# The mismatch bench is over its CPU budget

The bench runs 23 decks a corner (two nominal runs for the lock code, the nominal seed and 20 seeds) and
must stay within 10 CPU minutes. Device evaluation takes 93 % of a run (27.3 of 29.6 s at tt, 2851 Newton
iterations over 769 time points of 1 ps), so the cost follows the device count and the simulated time.

These changes were made:

- The detector's retiming clock is held low. A single-edge run fell from 21.4 s to 14.5 s and Dm moved by
  less than 0.01 ps.
- KLU replaced the default solver. A 0.77 ns run fell from 30.0 s to 24.9 s with the same edges to 1 fs.
- The nominal runs stop at three times the code-0 delay for code 128, and the seed runs 25 ps after the
  expected fb edge.
- The seed runs start WCK high, so the measured edge is launched half a period sooner and a run lasts
  0.54 ns instead of 0.70 ns at 3.2 GHz.

A maximum step of 2 ps was not tried here, because it lengthened a 100-stage inverter chain by 2 % in the
loop bench. Pruning the idle cells beyond the tap would put ideal sources in their place, so it was not
tried either.

With the continuous start the bench took 535 s at tt on the first lines (1042 matched devices), and 749 s
at tt, 608 s at ss and 906 s at ff on the repaired lines (1210 matched devices). The ff run also repeated
its band-1 code-128 run at full length, which a longer limit for the next band now avoids. With every
change above, the repaired lines take 581 s at tt, 496 s at ss and 641 s at ff (load average 5 to 9 on
the 8-core machine). The ff corner stays over the budget because its lock code is in band 1, which costs
two more nominal runs.

## Step ceiling, early stop and band order

In the CI run before the changes below (schematic, 3.2 GHz, load average near 8), the bench took 620 s at
tt, 561 s at ss and 665 s at ff. A seed run lasted 0.54 ns in 581 time points, and seed 1 at tt took 2213
Newton iterations.

These changes were made:

- Every deck stops once fb is above three quarters of vdd after the window of the measured edge has opened
  (ngspice `stop when`). The time points before the stop are those of a full run, and the nominal delays
  at tt came out equal to the last digit. The tt code-128 run now ends at 0.78 ns instead of 0.96 ns, and a
  seed run ends about 7 ps sooner.
- The nominal runs start at code 128. A band whose code 128 misses the period by the band search's margin
  is passed over without its code-0 run, which saves the band-0 code-0 run at ff.
- The seed runs take a step ceiling of a 128th of the master's code-0 delay in the lock band, but at most
  1.5 ps. That gives 1.5 ps at tt and ss and 1.09 ps at ff. The nominal runs keep 1 ps because the lock
  code at tt and ss lies within 0.2 ps of the next code's boundary.

A longer step lengthens Dm and Ds in about the same proportion, so most of the change cancels in
Ds - Dm/4. What is left grows as the stages get faster. At 1.5 ps the mean Dm of the 20 seeds grew by
0.25 ps at ss, 0.69 ps at tt and 0.94 ps at ff, and Ds by 0.08 ps, 0.17 ps and 0.20 ps. The ceiling was
chosen from the runs below. The iteration counts and the rows at 1.75 ps and 2 ps at tt and at 1.25 ps at
ff come from the CI decks run again with the early stop and the ceiling changed. The other rows are bench
runs.

| corner | seed step ceiling | quarter_3sigma_ps | master_sigma_ps | Newton iterations, 21 seed runs |
|---|---|---|---|---|
| tt | 1 ps (CI run) | 3.129 | 1.098 | 46473 (21 times seed 1) |
| tt | 1.5 ps | 3.145 | 1.097 | 33604 |
| tt | 1.75 ps | 3.129 | 1.070 | 30090 |
| tt | 2 ps | 3.090 | 1.038 | 27629 |
| ss | 1 ps (CI run) | 2.264 | 1.290 | |
| ss | 1.5 ps | 2.245 | 1.289 | |
| ss | 2 ps | 2.217 | 1.265 | |
| ff | 1 ps (CI run) | 2.192 | 1.104 | |
| ff | 1.09 ps | 2.184 | 1.103 | |
| ff | 1.25 ps | 2.157 | 1.106 | 40398 |
| ff | 1.5 ps | 2.126 | 1.121 | |

Ceilings beyond 1.5 ps took about 2 % to 5 % off the master's sigma, a trend that would understate the spread,
and 1.5 ps at ff moved the figure by 0.067 ps. A 1.25 ps ceiling at ff would save about a tenth of the ff
run for a shift of 0.036 ps, and was not taken.

These trials were not taken either:

- A 20 ps supply ramp with WCK falling at 30 ps or 20 ps, in place of 40 ps and 50 ps, shortened Dm of
  seed 1 at tt by 0.03 ps and 0.15 ps because the lines had not settled, and moved its quarter error by
  +0.014 ps and +0.048 ps. A fall at 40 ps saved 2 % of the iterations and moved the error by +0.006 ps.
- reltol = 2e-3 saved 2 % of the iterations. vntol = 1e-5, abstol = 1e-11 and device bypass saved none,
  and bypass left every value unchanged, so the OSDI devices are evaluated at every iteration anyway.
- trtol = 1 with a 2 ps ceiling kept 316 time points and moved the error of seed 1 at ff by -0.19 ps, so
  the truncation error control does not refine the edges.
- Splitting a seed run into a master deck and a slave deck was estimated and not run. The slave path holds
  226 of the 1284 devices, and a slave deck still needs the lead, the falling edge and the master's first
  replica cells, reference buffer and detector as the load of WCK. The two decks together would simulate
  more device-picoseconds than the single deck.

The bench with every change was run by signoff sim on the shared 8-core machine. CPU here is the bench's
deck_cpu_s. The same decks took 334 s and 462 s at tt in two runs at a load average near 6, so each corner
was also run side by side with the bench as it was before, both at the same time:

| corner | CPU before, CI | CPU before, side by side | CPU after, side by side | ratio | time points before | time points after | quarter_3sigma_ps before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 620 s | 622 s | 461 s | 0.74 | 13971 | 9729 | 3.129 | 3.145 |
| ss | 561 s | 570 s | 416 s | 0.73 | 14124 | 10018 | 2.264 | 2.245 |
| ff | 665 s | 696 s | 622 s | 0.89 | 15411 | 13020 | 2.192 | 2.184 |

Applied to the CI figures, the ratios give about 460 s at tt, 410 s at ss and 590 s at ff. The lock codes
(74, 19, 100), the nominal code-0 delays and the steps are unchanged. The mean, sigma, nominal, master
sigma and slave sigma figures moved by at most 0.023 ps, and the runs figure at ff fell from 25 to 24.
The ff corner stays well above the other two because its seeds run at 1.09 ps and it keeps three nominal
runs.

In the CI run at 42bcd3d (clean clone, 8 cores, schematic) the bench took 358 CPU s at tt, 351 s at ss and 528 s at ff, inside the plan's 10 minutes at every corner.

## Idle cells in the quarter runs

In the CI run at 4f11863 the bench took 544 s at tt, 539 s at ss and 649 s at ff. At the lock code the master
cells beyond the farthest tap are disabled and never turn, so they only hold their levels. Each of them returns
its rti level inverted on rto and its rpi level inverted on rpo, and the chain hands the farthest tap the same
levels as the vdd and vss that the last cell is tied to. The nominal quarter run and the 20 seed runs now leave
these cells out and tie the farthest tap's rti and rpi to vdd and vss. That takes 192 of the 1220 matched
transistors out at tt (code 57), 360 at ss (code 6) and 24 at ff (code 114).

The bench at 04327af and with the change (7c1b439) was run by `signoff sim` on the shared machine, one corner at
a time (schematic, 3.2 GHz):

| corner | CPU before | CPU after | largest change of a seed's quarter error | quarter_3sigma_ps before | after |
|---|---|---|---|---|---|
| tt | 570 s | 473 s | 0.001 ps | 2.730 | 2.730 |
| ss | 539 s (CI) | 425 s, 466 s in a second run | 0.013 ps | 2.858 | 2.863 |
| ff | 675 s | 672 s | 0.001 ps | 3.748 | 3.747 |

Band, lock code and slave code are unchanged at every corner. The runs figure stays at 23, and the devices
figure now counts the transistors of a seed run (1028, 860 and 1196).

These trials were not taken:

- Leaving the idle cells out of the nominal run at code 0 moved the code-0 delay at ff from 153.285 ps to
  153.308 ps, and the lock code from 114 to 113. The period crosses the straight line at code 113.502 at ff,
  0.002 codes from the boundary, and every change of a deck tried here moved a delay by 0.01 to 0.02 ps.
  The nominal runs therefore stay as they were. For the same reason a shorter lead and a deck without the
  slave were not tried for them.
- Keeping the first idle cell as the driver of the tap's rti and rpi gave the same Dm at ss (seed 8, 0.0123 ps
  below the full deck against 0.0122 ps with every idle cell left out), so the shift is solver noise and not
  the tie.
- A seed run restarted at the launch from the nominal run's node voltages (held as `.ic` through the
  operating point) took 39 % fewer Newton iterations, but the quarter error moved by up to 0.07 ps at tt
  (seed 13, mostly Ds), because the falling edge ahead of the measured one had passed with nominal devices.
  Restarted at 50 ps, after the supply ramp, it saved about 10 % and moved the error by up to 0.016 ps
  (seed 20 at ss), too close to the 0.02 ps that a seed may move.
- A seed run split into a run up to the launch at a 3 ps ceiling and a restart from its own node voltages
  took about 15 % fewer iterations. The restart alone, after a run at the seed ceiling, gave seed 13 at tt
  within 0.001 ps but moved seed 8 at ff by 0.028 ps. `.ic` cannot reach the transistors' internal nodes
  (`#di`, `#t`), so the operating point sets them at their DC values, and at -40 C these differ from the
  values they hold in the run.
- A separate slave deck was estimated and not run. The slave's edge is out about 80 ps after the launch and
  the master's about 320 ps after it, but the slave deck still needs the lead, the falling edge and the
  master's load on WCK, so the two decks would save about 4 %, and nothing once the slave has to run on to
  its falling strobe edge.

The ff corner stays above 600 s. Its seed runs take a 1.2 ps step ceiling over 0.54 ns with all but 24 of the
matched transistors active, and its nominal runs cannot change.

## Saved probes and one seed ceiling

In the CI run at 82d81fa the bench took 522, 470 and 711 CPU s at tt, ss and ff. Two changes were made:

- Every deck saves the four probes that the measurement reads (`save` ahead of `run`) in place of every
  node.
- The seed runs take a 1.5 ps step ceiling at every corner. The ceiling of a 128th of the code-0 delay gave
  1.5 ps at tt and ss already, but 1.17 ps at ff (code-0 delay 150.13 ps).

The nominal runs keep 1 ps and the master's idle cells. At ff the period crosses the straight line between
codes 0 and 128 at code 116.48, within 0.02 codes of the boundary.

Saving the probes alone gave the same tables as saving every node, to the last digit, in all 24 decks at tt
and at ss and in the nominal runs at ff. It saved no CPU that could be told from the machine's load. Seed 1's
deck at ff, run by hand, took the same 2549 Newton iterations in 641 time points either way, in 42.1 against
39.4 CPU s, and in the bench runs the tt and ss corners took 551 s against 556 s and 478 s against 512 s.
Nearly all of a run is device evaluation (42.3 of 46.2 s for that deck), which the saved vectors do not touch.

At ff, 1.5 ps took seed 1 from 2549 to 2144 Newton iterations and from 641 to 511 time points. The seed runs
of the bench went from 13448 to 10724 time points. The bench was run at ff by `signoff sim` on the schematic at
3.2 GHz, before (deec7b5) and after (5664c5f) the change (runs `mm-ff-base` and `mm-ff-after`):

| figure at ff | before | after |
|---|---|---|
| quarter_3sigma_ps (falling edge) | 4.0185 | 4.0236 |
| rising edge: mean, sigma, \|mean ± 3σ\| (ps) | +0.260, 0.508, 1.783 | +0.247, 0.511, 1.781 |
| falling edge: mean, sigma, \|mean ± 3σ\| (ps) | +2.328, 0.563, 4.019 | +2.328, 0.565, 4.024 |
| master sigma, rising and falling (ps) | 0.963, 1.366 | 0.962, 1.375 |
| nominal error, rising and falling (ps) | +0.206, +2.215 | +0.225, +2.266 |
| band, lock code (slave code) | 0, 116 (29) | 0, 116 (29) |
| time points, nominal runs and seed runs | 2082, 13448 | 2082, 10724 |
| deck_cpu_s | 809.8 | 671.3 |

The row moved by 0.005 ps against the 0.4 ps that a twentieth of its limit allows. Over the 20 seeds the
longer step lengthened Dm by 0.64 ps and Ds by 0.15 ps on average, and moved a seed's quarter error by at
most 0.057 ps on the rising edge and 0.073 ps on the falling edge. The master's sigma did not shrink.

The load average was 6 to 9 during the run before and 11 to 13 during the run after, so the CPU seconds
above understate the saving. The two versions were therefore also run side by side at ff:

| run at ff, side by side | before | after | ratio |
|---|---|---|---|
| deck_cpu_s (runs `mm-ff-base2`, `mm-ff-after2`) | 725.9 | 595.7 | 0.82 |
| time points of the bench | 15530 | 12806 | 0.82 |

Both repeats gave every table of the first runs to the last digit. At tt and ss the bench gives the same
figures as before (quarter_3sigma_ps 4.6395 and 3.6661, runs `mm-tt-*` and `mm-ss-*`), and its CPU does not
change. With these changes the bench stays above 5 CPU minutes at every corner, because device evaluation
over about 470 time points of 1.5 ps in each of 21 seed runs is most of it, and the nominal runs cannot move.

The lead-in of the seed runs was tried again on seed 1's deck at ff, at 1.5 ps with the probes saved. None
was taken, because each saves under 5 % of a seed run, and the seed runs would then start unlike the
nominal runs, whose lead cannot change.

| supply ramp, WCK fall | Newton iterations | time points | change of the rising and falling quarter error |
|---|---|---|---|
| 40 ps, 50 ps (as before) | 2144 | 511 | |
| 40 ps, 40 ps | 2092 | 501 | −0.005 ps, 0.000 ps |
| 20 ps, 30 ps | 2087 | 498 | −0.003 ps, 0.000 ps |
| 20 ps, 20 ps | 2061 | 488 | +0.006 ps, +0.014 ps |

# interp bench: the sequence across pairs takes CI past 200 CPU minutes on a slow machine

The interp bench used to measure each pair alone: 20 WCK cycles on a three-cell line per band, after a
probe run of 4 cycles. It took 80 to 84 CPU s a corner in the CI run at d32c07c. The bench now steps a
five-cell line through codes 0 to 24. That is 29 cycles per band, because the first code of each pair is
held one more cycle, and the probe run has 8 cycles. In the CI run at 9135359 it took 252, 253 and 247 CPU s
at tt, ss and ff. In that run the whole of CI took 208.8 CPU minutes against 200.

That day the machine ran about 1.43 times slower than at d32c07c: the flow bench, which nothing changed,
took 1110 CPU s against 775 s. At d32c07c's speed the same run comes to about 146 CPU minutes. The
sequence costs about 130 CPU s a corner more than the old pair runs at the slower speed.

## Trials

These are scratch copies of the sequence run at tt on the cells of attempt 7 in the failure note on the
pair-boundary step. They read every code in the first cycle after its change.

| step ceiling | DNL (LSB) | CPU, all four bands, with other runs on the machine |
|---|---|---|
| 1.5 ps (the bench) | 0.339 | 262 s |
| 2 ps | 0.336 | 238 s |

At tt, band 0, on the cells of 65b5167, a 3 ps ceiling gave DNL 0.590 against 0.609 at 0.75 ps. A 2 ps
ceiling would save about a tenth of the bench, some 1.5 CPU minutes in a CI run, and move the boundary steps
by up to 0.04 LSB. It was not taken.

## One probe run a band

The bench later stepped both lines to the top code, and each line and band had its own probe run of 10
cycles at codes 0, 8, 16, 24 and 32. Nearly every step of every run sits at its ceiling, so the cost
follows the time points, and the eight probe runs held 15,100 of the 85,800 of a corner, a sixth of the
bench.

The probe gaps come later by nearly the same time from one pair to the next. At tt a straight line through
the gaps at codes 0 and 32 gave the change times of every pair within 1.3 ps of a full probe. The slave
deck's gaps were those of the master-style deck moved earlier by 14 to 15 ps, which is the strobe buffer in
front of the master-style deck's cell 0. WCK crosses at cell 0 23.6 ps after the rise starts on the
master-style deck and 9.2 ps on the slave deck, and moving by that difference put the slave's changes within
1.5 ps of its own probe. The bench now runs one probe a band, on the master-style deck at code 0 and the
top code, and draws the other pairs on the straight line. The slave deck takes those gaps moved by the
difference in WCK's arrival, taken as half the source's edge on the slave deck. The guard on changes that
land on an edge still runs on every sequence run. The model's sequence (codes 0 to 24) is probed at codes
0 and 24 in the same way.

Runs `base_*` at deec7b5 and `after_*` at 10ab6e2 (at tt, `base2_tt` and `after2_tt`, started together),
schematic, doubled wire loads, 3.2 GHz:

| corner | monotonic | DNL (LSB) | INL (LSB) | time points | CPU |
|---|---|---|---|---|---|
| tt | 1, 1 | 0.3359, 0.3358 | 1.1361, 1.1338 | 85,854, 74,175 | 640 s, 592 s |
| ss | 1, 1 | 0.3479, 0.3478 | 1.6300, 1.6284 | 85,799, 74,143 | 701 s, 629 s |
| ff | 1, 1 | 0.3467, 0.3467 | 0.8131, 0.8131 | 85,807, 74,132 | 717 s, 585 s |

Each cell gives the figure before and after. The time points fell by 13.6 % at every corner. The CPU
seconds were taken with 8 to 11 simulators running on the 8 cores and scatter by about as much as the
cut. An earlier pair at tt, run at different loads, gave 636 and 616 s. The falling strobe edges moved by less than 0.001 ps at most codes.
The rising ones moved by up to 0.03 ps at tt and ss and 0.08 ps at ff (band 3, codes 17 to 23, 0.03 LSB
of one step), because a code that is read in the first cycle after its change still feels where in the
gap the change fell. The largest move of a row figure is 0.0023 LSB (INL at tt), against 0.025 LSB, so
the cut was taken.

## Cuts not taken

| cut | measured | why not |
|---|---|---|
| WCK as a B source expression in place of the PULSE, so that its corners set no breakpoints (each corner cost about five short steps) | run `bsrc_ff` on 10ab6e2: 5.2 % fewer time points at ff, DNL 0.3467 → 0.3347 and INL 0.8131 → 0.8347 LSB at ff, single steps moved by up to 0.05 LSB | the INL moved by 0.022 of the 0.025 LSB allowed, and single steps lost accuracy |
| Dropping the settling cycle of each pair's first code | at tt the rising strobe of that cycle read 0.04 to 0.37 ps off the next cycle's, the falling one within 0.008 ps | not tried on a run, because the first cycle after the idle input moves is not settled |
| One sequence run a line for all four bands | not run | the top code's last edge comes 54 ps into the next cycle at tt in band 3, after code 0's first tap edge (47 ps), so a band change needs a cycle of its own, which costs what the lead-in and tail save |
| Saving only the five written vectors | a probe deck at tt took 17.9 and 19.0 against 20.7 and 17.2 CPU s | within the machine's scatter; device evaluation is 90 % of a run |
| A looser relative tolerance (2e-3) | 2 % fewer iterations on a probe deck | too small for the accuracy it gives up |

The sequence runs now hold 95 % of the bench's time points. They step 38 cycles a line and band at the
1.5 ps ceiling, so without a longer step, fewer settling cycles or fewer bands the bench cannot reach 300 CPU
s a corner on this machine.

## Open

CI's CPU needs cuts elsewhere as well: the loop bench's block measurement still simulates the slave line,
which it never reads, and the model bench at 3.2 GHz and the loop bench measure nearly the same blocks in
separate runs.

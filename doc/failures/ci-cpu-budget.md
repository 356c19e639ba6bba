# CI's CPU budget

CI must stay within 200 CPU minutes, so that a machine with two cores stays inside the 120-minute cut. The
machine's speed has varied by up to 1.65 times between runs, measured on the `flow` bench, which no change
here touches. CI is therefore budgeted at 155 CPU minutes on a machine as fast as the one of the run at
e03ddca (173.8 CPU minutes, `flow` bench 775 CPU s), and every CI run in the README gives the flow bench's
CPU beside its total.

## Where the CPU goes

The CI run at 5cc7fee took 281.8 CPU minutes: 261.4 for the simulators of the rows over 36 runs, and about
20 for the planted faults, setup, tests and the benches' own scripts. The `loop` bench took 65 of them (its settling and transistor runs 770
to 950 CPU s a corner and its block measurement 430 to 470 s), the `interp` bench 40, the `line_mismatch`
bench 38, the `model` bench 31 and the `flow` bench 28.

Against the run at f8588ea (227.4 CPU minutes), the interp bench grew by 1526 CPU s over its three corners.
It now steps the master-style line and the slave line from code 0 to 32 in every band, 38 WCK cycles a run
where the master-style sequence to code 24 took 29, and adds a probe run for each. The mismatch bench grew by
626 s, because each seed run goes on through the falling edge (a third more a run) and ff is now run in band
0 at code 116, as the band search takes it. The rest moved with the machine: the unchanged div8, code_reg
and bbpd benches took 1.66 to 2.08 times their CPU at d32c07c. The flow bench, the usual speed reference,
took 1678 CPU s, but its logic's code map changed in this run.

## Cuts

These were measured while the interpolator's top code and the mismatch bench's falling edge were added,
before the noise bench. Each keeps every code, band, edge and corner that its row names.

| cut | measured | taken |
|---|---|---|
| The loop bench measures the blocks once and runs the model's lock, relock and dither at 3.2 GHz, in place of three model bench runs at 3.2 GHz | three model bench runs of 281 to 309 CPU s each at e03ddca, of which the model runs themselves took 6 to 8 s | yes |
| The slave deck of the interp bench leaves out the master's entry cells, the reference buffer and the detector on wck | 107 against 145 CPU s for the slave sequence at ss in band 0, no step moved by more than 0.01 ps | yes |
| The mismatch bench reads the falling strobe edge from the seed run of the rising one, run on by half a period, in place of a second run a seed | a seed run at ff took 43.4 against 32.5 CPU s, where a second run would have doubled it | yes |
| A 2 ps step ceiling for the interp bench's row runs, against 1.5 ps | 294 against 343 CPU s for four sequence runs at ss (bands 0 and 3, both lines), DNL moved by 0.01 LSB at most, but the master-style run in band 2 at ff stopped with "timestep too small" at wck_in | no |
| A 3 ps step ceiling for the interp bench's probe runs, against 2 ps | 63 against 77 CPU s for the same four probes at ss, about 3 % of the bench | no, because a longer step already stopped at ff |
| The master-style sequence stopped at code 24, leaving the top code to the slave line | 9 of the 76 cycles a band, about a tenth of the bench | no, because the master's step into 128 then goes unmeasured |

## The run at 82d81fa

The CI run at 82d81fa took 224.3 CPU minutes and 38.6 minutes on 8 cores: 212.1 CPU minutes for the rows
over 39 runs, with the noise bench's 22.6 minutes among them, and the planted faults in 6.4 minutes of wall
time. The benches it shares with the run at 5cc7fee gave the same figures in 19 to 44 % less CPU (the loop
bench 975 against 1306 s at tt, the flow bench 1176 against 1678 s), so the machine was faster. The
unchanged div8, code_reg and bbpd benches took 1.31 times their CPU at d32c07c, which puts the run at about
171 CPU minutes at e03ddca's speed, and the flow bench's ratio at 148, against the budget of 155.

The noise bench took 324, 361 and 671 CPU s at tt, ss and ff, over its plan of 2 minutes a corner, because
it kicks every node of the active slave path. A bench on three nodes met the 2 minutes but gave about 60 %
of the whole path's estimate (CPU note on the noise bench).

## Against the budget

At e03ddca's speed the run at 5cc7fee came to about 135 to 170 CPU minutes by the ratios of the unchanged
small benches, and to 130 by the flow bench's, and the run at 82d81fa, with the noise bench, to about 171 and
148, against the budget of 155. On this machine both missed 200. The miss stays in `signoff/pending` with
each phase's time.

## The run at 8eb156f

The cuts were aimed at 130 CPU minutes at 0ddc0b1's speed (172.2 CPU minutes then, flow bench 822 CPU s).
Each was measured before and after on its bench at tt, ss and ff and taken where no row's figure moved by
more than 0.05 of its limit. The CPU notes of each bench give the runs.

| cut | measured | taken |
|---|---|---|
| noise: every node kicked in one staggered run against one kick-free run, five kicks an edge | 404, 481, 754 → 221, 232, 378 CPU s on a loaded machine, estimate within 2 % (ff moved −4.2 % with its stale slave code 29 → 28) | yes |
| div8, slave_reset, code_reg at 2, 3 and 2 ps step ceilings; the acquisition run's long launch first and its end two periods after the last launch | 31 % less over those benches, no row figure moved by more than 0.0015 WCK cycles or 0.004 ps | yes |
| interp: one probe a band at codes 0 and 32, the slave deck's gaps taken from it | 13.6 % fewer time points, INL moved 0.0023 LSB at most | yes |
| line: band decks at 1.5 ps | 32 % fewer time points, overlap moved 0.47 ps at ff against 1 ps allowed | yes |
| line_mismatch: seed runs at 1.5 ps at ff as at tt and ss, decks save their probes alone | 0.82 of the ff CPU, the row moved 0.005 ps | yes |
| loop and model: decks save only the vectors they write | about 10 CPU s a check run, figures identical | yes |
| master anchor: first hold of two periods, read once | deck 10 to 20 % less at five of six corner and rate pairs, Dm moved 0.005 ps at most | yes |
| loop check run: WCK from a source without breakpoints | 4.6 % fewer time points, but agree moved 6.12 → 7.96 % at ff and tt stopped | no |
| interp: WCK from a source without breakpoints | 5.2 % fewer time points, INL at ff moved 0.022 LSB and single steps 0.05 LSB | no |
| noise: four kicks an edge | 24 to 46 cycles less, below the five kick times of the design review's fix | no |

The same run added the acquisition launch deck to the model and loop benches (64 to 89 CPU s a bench), five
fast relock model runs a bench and 1485 logic bench checks, and the logic grew from 1941 to 2660 cells, which
took the flow bench to 1507 CPU s. The CI run at 8eb156f took 220.9 CPU minutes and 39.9 minutes on 8 cores,
with `whole_lock` beside it on one core for 44 minutes. The loop and model benches took 1.32 and 1.39 times their
CPU at 0ddc0b1 for the same work, which puts the run at about 160 to 167 CPU minutes at that speed: the cuts
took out about 27 minutes, the additions put back about half, and 130 was missed. What is left is device
evaluation at step ceilings that the rows need (loop check run, interp sequences, mismatch seeds), and the
miss stands in `signoff/pending`.

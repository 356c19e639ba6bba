# The model's master table misplaced the steps across pair boundaries

The model built every code from tap a, the even tap, at weight 0. For an odd pair that is the later tap,
and the delay from it through the interpolator and strobe buffer was taken from the top-code launch, where
every leg sits on tap 16 and the idle input, tap 15, arrives first. The fractions came from each pair alone
on a three-cell line, scaled by the mean tap arrivals over the pair's weights.

At ss, 3.2 GHz the table stepped 3.90 ps from code 7 to 8 where the loop bench's transistor run stepped
2.60 ps, and model_agreement read 16.0 % at ss in the CI run at e03ddca. The master tables of the model
bench at 3.2 GHz on those cells put DNL +0.65 to +0.79 LSB on every step into an odd pair's first code
at ss, growing along the line.

## Cause

Two things in the build differ from the line.

**The odd pairs' end stage.** At an odd pair's first code every leg sits on the earlier tap (chain B) and
the later tap is idle. The top code is the only launch that times an odd-type pair, and there the idle
input comes first. In the model bench's line runs at 3.2 GHz, band 0, the rising strobe's end stage at
the top code was 1.03, 0.95 and 0.99 ps longer than at code 0 (tt, ss, ff). The pair runs at ss put the
end stage of an odd pair's first code 0.89 ps below that of an even pair's. Every code of every odd pair
therefore came out about 1 ps late, which lengthened each step into an odd pair and shortened each step
into an even pair by about as much.

**The spacing.** The later tap of a pair arrives up to 1.1 ps later at mid weights, because y is already
moving and couples back through the input devices (pair runs at ss, band 0). The line runs time every tap
with that tap leading or idle. A spacing from mean arrivals over the weights is wider than the line's,
so the fractions came out about 4 % short (19.82 against 19.11 ps for the even pair at ss).

## Fix

The model now takes its interpolator from the interp bench's own sequence run (`benches/interp.sp`, a
five-cell line stepped through codes 0 to 24 as the master line steps it) in the band the bench locks in,
at the run's own WCK rate and the interp bench's 1.5 ps step ceiling. Every code is built from the first tap of its pair, the end
stage at that pair's first code and the fraction of the spacing from that tap to the next pair's first
tap. Both taps are timed in the cycles of the pairs' first codes, where each leads or is idle. Pair 0 runs
from cell 0's own turn, odd pairs take pair 1's figures, and later even pairs take pair 2's, whose taps
both come back down the return chains (its end stage is 0.28 ps longer than pair 0's at ss). Code 0 and the
top code keep their own launched end stages.

The master anchor now also launches the steps into the first code of the odd pair and of the even pair
nearest the lock code, with WCK running at the same step ceiling, and the bench prints the worse
difference between the table's step and the launched one as `boundary_step_err_ps`. Steps are compared
because an isolated launch arrives up to 1.2 ps early, which cancels in a step. A project row holds the
figure within ±0.3 ps in the model and loop benches. Each code after the first is held for one period, and
holding two moved no step by more than 0.012 ps (scratch run at ss).

## Runs

Launched steps come from scratch copies of the master-anchor deck at 3.2 GHz in band 0, each code held two
periods (schematic, doubled wire loads, cells of e03ddca). "Before" is the model bench's table at e03ddca,
"after" that of the model bench at 6260c42 (1 ps sequence run), in ps.

| corner | step | launched | before | after |
|---|---|---|---|---|
| tt | 55→56 (into an odd pair) | 1.46 | 2.59 | 1.52 |
| tt | 63→64 (into an even pair) | 1.68 | 1.50 | 1.82 |
| ss | 7→8 | 2.59 | 3.91 | 2.52 |
| ss | 15→16 | 3.04 | 2.25 | 2.97 |
| ss | 23→24 | 2.35 | 3.98 | |
| ff | 111→112 | 1.02 | 0.83 | 1.17 |
| ff | 119→120 | 1.09 | 2.15 | 1.14 |

The model bench at 6260c42 gave `boundary_step_err_ps` +0.14, −0.07 and +0.15 ps at tt, ss and ff.

The first form of the repair ran the sequence at 3.2 GHz at either rate, as the pair runs had been. At ss,
2.4 GHz the table's steps into codes 48 and 56 then came out 0.32 and 0.21 ps longer than the launched ones,
which misses the row, while the same build at 3.2 GHz was within 0.08 ps. Run at 2.4 GHz, the sequence
brought them to +0.15 and +0.09 ps (model bench runs at ss, 2.4 GHz, at 1de92b9 and on the working tree
of c0ce1f0 before its commit). The line's boundary steps depend on the rate, so every model and loop run
now measures the sequence at its own rate.

The sequence run costs more than the pair runs. At 6260c42 it took 114 to 116 CPU s at 1 ps against 33 to
55 s for the pair runs, and the master anchor with the boundary codes took 153 to 208 s against 97 to 128 s.

## Agreement and rows in CI

| figure (loop bench at 3.2 GHz unless a rate is given) | tt | ss | ff |
|---|---|---|---|
| model_agreement, CI run at e03ddca, before (%) | 1.2 | 16.0 | 9.6 |
| model_agreement, CI run at f8588ea, after (%) | 2.0 | 4.5 | 6.1 |
| boundary_step_err_ps, loop bench, f8588ea (ps) | +0.13 | −0.08 | +0.19 |
| boundary_step_err_ps, model bench at 2.4 GHz, f8588ea (ps) | +0.18 | +0.15 | +0.06 |

At ss the transistor run's Dm − T by update was −7.31, −4.62, −2.02, −0.01 and −2.02 ps in both runs.
The model gave −8.52, −5.88, −1.98, −0.05 and −1.98 ps before and −7.25, −4.49, −1.98, −0.06 and −1.98 ps
after (loop bench at ss outside CI, at e03ddca and at 6260c42). At tt the agreement moved from 1.2 to 2.0 %,
within the row.

The steps into the first code of an even pair on cells 6 to 14 come out 0.06 to 0.19 ps long against the
launched ones, at every corner and rate, while the steps into odd pairs agree within 0.09 ps. Pair 2 of the
sequence sits on cells 2 and 3, and the one even-pair boundary checked near it, 15→16 at ss, 3.2 GHz, came
out 0.08 ps short. The later even pairs therefore differ a little from pair 2, which is the next thing to
measure if the row's margin shrinks.

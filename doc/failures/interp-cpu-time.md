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

## Open

CI's CPU needs cuts elsewhere as well: the loop bench's block measurement still simulates the slave line,
which it never reads, and the model bench at 3.2 GHz and the loop bench measure nearly the same blocks in
separate runs.

# The interp run fails at 2.4 GHz in band 3 at ff

The model measures the interpolator's fractions with the interp bench's deck at the run's WCK rate. At ff,
2.4 GHz, band 3 on the repaired cells, the deck found two strobe rising edges in the last measured cycle
of the even pair, so the run stopped. The quiet gap for the next cycle's pair change lies earlier in a
longer period, and the glitch of that change falls inside the measured cycle's window.

The bench now repeats the interp run at 3.2 GHz, the rate the interp bench itself is judged at, when the
run at the bench's own rate fails, and blocks.json records the rate the fractions came from.

The fractions are now taken at 3.2 GHz at both rates, which also saves the failed run (see the note on the
model bench's CPU time).

# interp: INL above the stretch limit

interp_inl is a stretch row (0.5 LSB). Over both lines' sequences from code 0 to the top code it reads
1.14, 1.63 and 0.81 LSB at tt, ss and ff (interp bench in the CI run at 5cc7fee, schematic, doubled wire
loads). DNL over the same steps is 0.34 to 0.35 LSB and is met.

## Cause

The interpolator mixes two taps, and it is linear only while its output transition is long against the
spacing of the taps. The later input must arrive while y is still near its starting rail, or the earlier
legs alone have pulled y past the threshold and the late legs add less per code. Each pair therefore bows,
and the bow is worst where the taps lie farthest apart, in band 3 at ss (about 45 ps), where the first pair
spans 38.5 ps against 45.9 and 44.1 ps for the next two. INL is read against the end-point line of the
whole sequence, so the bows of every pair add up along it.

The remedy is a slower y, a larger Cy. Every interpolator adds that delay to its path, and the master's
fixed path holds four of them (the three replicas and its own), so Dm_min at ss grows by about four times the
interpolator's delay. line_cover_low has 10 ps to spare there (290.0 against 300 ps).

## Attempts

| attempt | cells | INL (LSB) | cost |
|---|---|---|---|
| 1. Cy 4 fF on y, where there was none | first interpolator, driven inputs, tt | 1.13 → 0.70 at 30 ps spacing (rising) | about 3 ps of interpolator delay |
| 2. wider keeper, Cy 4.4 and 4.6 fF | keeper repair at the doubled wire loads, ss, band 3 | 0.947 → 0.911 (4.4 fF), 0.938 (4.6 fF) | Dm_min at ss 289.6 ps with 4.6 fF |
| 3. Cy 6 fF | split-tail cells, ss, band 3 | 1.47 → 1.41 | 2.1 ps rising and 2.8 ps falling per interpolator |

Attempts 2 and 3 are recorded with their runs in the failure notes on the wire-load boundary step and on
the pair-boundary step. Attempt 1 is kept (Cy 4 fF, later 4.4 fF), and attempts 2 and 3 show the limit.
Between 4.4 and 6 fF the INL moved by 4 % for a third more capacitance, while four interpolators' worth
of the delay it cost (8 to 11 ps) would take line_cover_low at ss to its limit. The INL that the row asks
for is out of reach with this interpolator on this line. A line with a finer coarse step (more, faster
cells), or an interpolator with a third tap, would shorten the spacing that each pair bridges.

## Status

interp_inl stays open in the pending list as a stretch row out of reach, printed with its best figure
(0.81 LSB at ff; 1.63 at ss is the row's figure). It gates nothing.

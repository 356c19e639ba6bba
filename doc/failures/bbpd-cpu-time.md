# The detector decks spent a whole update on every skew

The bbpd bench finds the detector's threshold in tracking and in acquisition by sweeps of the skew between
the fb source and WCK, and times the hold latch at 1 ps either side of the threshold. The model and loop
runs measure the threshold at the pins and the metastable window with the same decks. Every skew took one
update of the logic's eight WCK cycles, with the select in cycle 6 in tracking and in cycle 2 in
acquisition, so a deck of three skews simulated 7.6 ns. In the CI run at 4f11863 the bbpd bench took 181,
139 and 123 CPU s (tt, ss, ff), and the detector decks took 64 to 127 s of each model run.

## Two-cycle updates

The decision depends only on the cycle ahead of the select. An update now has two cycles. In tracking the
skew is repeated once before the select cycle. In acquisition fb is low in the first cycle and is launched in
the second, and it stays high for 0.75 of a period, past the sample window (closed 110 ps after ref at ss)
and the retiming edge, and falls before the next update.

Each threshold was bisected with source times to twelve digits, once with eight-cycle updates as before and
once with two-cycle updates, down to a bracket of about 0.002 ps (3.2 GHz, schematic, scratch runs of the
bench's own deck builder):

| corner | mode | eight cycles (ps) | two cycles (ps) |
|---|---|---|---|
| tt | tracking | −0.8437 to −0.8425 | −0.8437 to −0.8425 |
| tt | acquisition | −0.8458 to −0.8442 | −0.8458 to −0.8442 |
| ss | tracking | −1.2369 to −1.2355 | −1.2354 to −1.2338 |
| ss | acquisition | −1.2374 to −1.2359 | −1.2374 to −1.2359 |
| ff | tracking | −0.3910 to −0.3893 | −0.3893 to −0.3877 |
| ff | acquisition | −0.3920 to −0.3902 | −0.3920 to −0.3902 |

The tracking threshold moves by less than 0.002 ps, and the acquisition threshold not at all at this
resolution. Acquisition updates of three cycles (fb high for 1.5 periods) also matched at tt and ss, and
updates of four cycles at tt.

## The resolve deck

Two-cycle updates in the resolve deck moved resolve_ps from 40.80 to 40.59 ps at tt. The latch flips sooner
when it has held its state for fewer cycles. With the first skew held for 2, 3, 5 and 8 cycles the second
flip took 40.59, 40.61, 40.72 and 40.80 ps. With the select in the flip cycle the mux loads the latch, and
both flips took 5.1 ps longer. The resolve deck now runs a three-cycle update at the guard skew, a whole
eight-cycle update at the first skew and two cycles at the second, 13 cycles against 24. Placed at the
thresholds of the CI run, it gives 40.800 ps at tt and 56.634 ps at ss against 40.799 and 56.635 ps.

## Where the sweep's points fall

The source times were written to six significant digits, so in the 17 ns coarse deck and the 25 ns
acquisition deck a skew fell on a 0.1 ps grid, up to 0.05 ps from where it was placed. The refine decks
place their skews from the measured ones, so a deck of another length reaches other skews. With the 0.25 ps
bracket the threshold is its midpoint, anywhere up to 0.125 ps from the true value, and the note on the
model bench's CPU budget saw it move by 0.068 ps for this reason. Two-cycle updates with that bracket gave
−1.126 ps at ss against −1.327 ps in the CI run, while the bisected threshold is −1.236 ps. Both brackets
held it, at opposite ends.

The source times now have nine digits, and the threshold is bracketed to 0.04 ps, four refine rounds from
the coarse sweep instead of two. The acquisition sweep's nearby skews are 0.15 ps apart, so one round
closes its bracket.

At ss the driver delays a launch that follows a cycle with fb low by 44.13 ps, and an edge in tracking by
43.97 ps. An acquisition refine that placed its skews with the tracking offset put all of them past the
bracket, and the refinement did not close. The refine now takes its offset from the first update of the
acquisition sweep.

## Figures and CPU time

Bench runs are `signoff sim signoff/strobe_dll.toml bbpd --corner CORNER` at 1add52c (schematic, 3.2 GHz).
The bisected values are those of the eight-cycle updates above, and the pins are taken from the same runs.

| figure | corner | CI at 4f11863 | 1add52c | bisected |
|---|---|---|---|---|
| offset_ps | tt | −0.8546 | −0.8430 | −0.8431 |
| offset_ps | ss | −1.3271 | −1.2414 | −1.2362 |
| offset_ps | ff | −0.3326 | −0.3890 | −0.3901 |
| acq_threshold_ps | tt | −0.8810 | −0.8594 | −0.8450 |
| acq_threshold_ps | ss | −1.1886 | −1.2469 | −1.2366 |
| acq_threshold_ps | ff | −0.3562 | −0.4095 | −0.3911 |
| mode_gap_ps | tt | 0.0264 | 0.0164 | 0.0019 |
| mode_gap_ps | ss | 0.1385 | 0.0055 | 0.0004 |
| mode_gap_ps | ff | 0.0236 | 0.0205 | 0.0010 |
| pin_offset_ps | tt | −0.0789 | −0.0669 | −0.0670 |
| pin_offset_ps | ss | −0.2450 | −0.1592 | −0.1540 |
| pin_offset_ps | ff | 0.0308 | −0.0277 | −0.0289 |
| buffer_mismatch_ps | tt | 0.7757 | 0.7761 | 0.7761 |
| buffer_mismatch_ps | ss | 1.0821 | 1.0822 | 1.0822 |
| buffer_mismatch_ps | ff | 0.3634 | 0.3613 | 0.3612 |
| resolve_ps | tt | 40.799 | 40.769 | |
| resolve_ps | ss | 56.635 | 56.317 | |
| resolve_ps | ff | 30.568 | 30.646 | |

Every figure is within 0.02 ps of its bisected value. Where a figure moved by more than 0.05 ps from the CI
run (offset and pin offset at ss and ff, the acquisition threshold at ss and ff, the mode gap at ss), the
CI figure was 0.035 to 0.14 ps from the bisected value and the new one 0.001 to 0.018 ps. The resolve time
moved with the threshold on which its skews are placed. The old resolve deck placed on the new threshold
gives 56.297 ps at ss.

The model bench at ss and 3.2 GHz (`signoff sim signoff/strobe_dll.toml model --corner ss_0p665v_110c --at
fwck=3.2e9`, code of 1add52c) gave offset_ps −0.1592 ps against −0.0447 ps in the CI run (bisected
−0.1540 ps) and window_ps 0.00475 ps against 0.00355 ps. The old resolve deck gives 0.00475 ps on the new
threshold and 0.00346 ps on one near the CI run's, so the window moved with the threshold too. Every other
figure of the model run was equal to the CI run's.

CPU time varies with the machine's load, so the code before the change was run on this machine right after
each new run, with the same header and cells.

| run | CI at 4f11863 | before | 1add52c |
|---|---|---|---|
| bbpd, tt | 181 s | 136 s | 53 s |
| bbpd, ss | 139 s | 133 s | 48 s |
| bbpd, ff | 123 s | 169 s | 58 s |
| model's detector decks, ss, 3.2 GHz | 78 s | 60 s | 29 s |

The model's detector decks were run outside the model bench for this table, and took 43 s inside it.

# The line and interpolator benches over their CPU share

The CI run at commit aa79a99 took 404, 513 and 390 CPU seconds for the `line` bench at tt, ss and ff, and
115, 137 and 118 s for `interp`. Nearly all of a run is device evaluation at a 1 ps step ceiling, so the
cost follows the simulated time. Every change below was checked against the figures of that CI run
(schematic, 3.2 GHz) before it was kept.

## Line bench

Each band after the first ran first to 1.1 times the code-128 delay of the band below plus 25 ps. That
margin dates from bands about 10 % apart. Since the band repair the bands differ by 10 to 26 % at code
128, so the short run missed the edge and the band ran again at the full 1.1 ns: bands 1 and 3 at tt and
ff, and bands 1 to 3 at ss. The four bands simulated 12.0, 15.0 and 11.6 ns at tt, ss and ff.

Every band now runs to the full limit, and ngspice ends the run (`stop when`) once `out` passes 0.8 vdd
after a WCK rising edge that follows the second launch by the whole periods within the band below's
code-128 delay. The first edge's echo has passed by then. A run that stops on another edge fails its
window check and is repeated at full length. The bands now simulate 7.1, 8.0 and 6.5 ns. The deck also
runs on KLU.

A stop condition on time makes ngspice add a timestep breakpoint at that time. With the condition set at
the second launch plus the band below's delay, the code-128 delays moved by up to +0.048 ps (ff, band 3)
and −0.017 ps (tt, band 1). The condition is therefore armed on a WCK rising edge, which is a breakpoint
already, and every delay of the bench then lies within 0.5 fs of the CI run at all three corners (runs
`line-tt-new3`, `line-ss-new3`, `line-ff-new3`).

Two levers moved the figures and were dropped:

| attempt | result at tt |
|---|---|
| second launch two periods after the first instead of three | every code-128 delay −0.55 ps, ds32 −0.10 ps (run `line-tt-new1`) |
| first launch 200 ps after the supply ramp instead of 300 ps | code-0 delay −0.86 ps (master) and −0.32 ps (slave), band 0 alone |

## Interpolator bench

Each band ran a probe of four cycles plus one period and a main run of 20 cycles plus one period, both at
1 ps. Three changes were made:

- Every deck runs on KLU.
- The probe stops half a period after the start of its last cycle, because the offsets need only the
  first tap edges there. The offsets are unchanged to the bit.
- The bench's own probe runs at a 2 ps ceiling and its main runs at 1.5 ps. At 2 ps the offsets moved
  by at most 0.31 ps over every band and corner, which moved the curves by at most 1 fs (ss, band 3).

`interp.deck` and `interp.probe` keep 1 ps as their default, so the model bench measures the
interpolator as before and gains only KLU and the shorter probe.

Figures of the bench against the CI run (runs `interp-*-new2`, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| dnl_lsb | +0.0021 | +0.0005 | +0.0017 |
| inl_lsb | +0.0047 | +0.0015 | +0.0053 |
| lsb_min_ps, lsb_max_ps | +0.0031, +0.0016 | +0.0026, +0.0027 | +0.0076, +0.0036 |
| largest step_max_b*_ps change | +0.0099 | +0.0143 | +0.0118 |
| delay_ps | +0.0135 | −0.0057 | +0.0213 |

At a 1.25 ps ceiling the same figures moved by at most 0.0019 LSB and 0.0092 ps at tt and ss, and the
bench took 24 % more CPU than at 1.5 ps (ss, side by side). The planted fault `dcei_leg3_weight` still
reads 1.23 LSB of DNL at tt.

## Divider, code register, slave reset and ripple benches

These decks run on KLU with unchanged figures at every corner (power within 4e-5 µW, runs `*-final` and
`*-new1`). Matrix factoring and solving take under 5 % of these runs, so KLU saves little. Side by side at
tt the benches took 109.5 and 111.0 s (`div8`), 122.0 and 112.5 s (`slave_reset`) and 78.2 and 76.7 s
(`code_reg`) before and after. Larger step ceilings moved the figures too far:

| bench | ceiling | shift |
|---|---|---|
| `div8` | 1.5 ps | delays up to +0.12 ps (hold_m), margins −0.09 ps (tt) |
| `slave_reset` | 1.5 ps | strobe_cycles +0.00018 cycles, 0.057 ps (tt) |
| `slave_reset` | 1.25 ps | +0.027 ps at tt, +0.032 ps at ss, +0.068 ps at ff |

`code_reg` stays at 1 ps because its setup and hold come from 1 ps sweeps, where a small shift can flip
a point.

## CPU

CPU on this 8-core machine changed by up to 20 % with the load of other work (the same slave reset deck
took 44.8 and 58.6 s), so each bench ran before and after the changes side by side at each corner (runs
`line-*-base4` and `line-*-new4`, `interp-*-base2` and `interp-*-new2`).

| bench | tt | ss | ff |
|---|---|---|---|
| `line` before, after | 353.2, 196.7 s | 515.8, 270.6 s | 368.8, 213.9 s |
| `interp` before, after | 114.3, 65.3 s | 141.5, 99.6 s | 125.6, 80.4 s |

The load average was 5 to 7 during these runs.

In the CI run at 42bcd3d (clean clone, 8 cores, schematic) the line bench took 199 CPU s at tt, 209 s at ss and 188 s at ff, still over the plan's 3 minutes, and the interp bench 88, 96 and 92 s, inside its 2 minutes.

## Slave path and launch timing

In the CI run at 4f11863 the line bench took 299, 335 and 276 CPU s at tt, ss and ff. Band 0's deck still
carried the slave path for ins_s and the slave's code-32 delay. No row reads either figure, and the insertion
bench prints ins_s from its own launch, so the band decks now carry the master path alone. Band 0's
delays moved by at most 0.01 ps (ff), and no other band's delay moved. Band 0's deck takes 20 % fewer
device evaluations (5550 Newton iterations on 708 devices against 5628 on 870, tt), about 5 % of the bench.

Sharing one lead between bands, or a shorter gap between launches, cannot keep the figures. The delays
drift with the time since the last edge through the line, so the lead and the gap are part of what the
code-0 and code-128 figures mean (band 3 decks of 04327af with one constant changed, run by hand at tt):

| change | code-0 delay | code-128 delay |
|---|---|---|
| first launch 400 ps after the supply ramp instead of 300 ps | +0.376 ps | +0.0003 ps |
| second launch four periods after the first instead of three | 0.000 ps | +0.408 ps |

A deck that measured several bands after one lead would launch every later band's code-0 edge a
nanosecond or more after the ramp. The code-128 edge needs the code-0 pulse three periods ahead of it,
so the code-0 measurement costs nothing beyond the lead. Each band therefore still simulates its lead,
three periods and its code-128 delay, which the `stop when` condition already ends at the code-128 edge.

CPU varied by up to 40 % between identical runs on this machine (348 and 250 s for the bench at 04327af,
tt). The bench at 3cbd7f2 and at 04327af were therefore run one after the other at each corner:

| corner | 04327af | 3cbd7f2 |
|---|---|---|
| tt | 250 s | 239 s |
| ss | 339 s | 290 s |
| ff | 307 s | 283 s |

## Step ceiling of the band decks

In the CI run at 82d81fa the line bench took 217, 248 and 203 CPU s at tt, ss and ff. The band decks now take
a 1.5 ps step ceiling in place of 1 ps, and every deck built by `paths_deck` saves its probes alone. The
insertion bench shares that deck and keeps 1 ps, so only the saved vectors change there.

Saving the probes alone gave the same output as saving every node, to the last digit of the written table
(band 3 at tt by hand, and the insertion bench's tables at all three corners). The step ceiling lengthens
every delay a little, so it moves the rows. Band 3's deck at tt, run by hand, took 4852 Newton iterations in
1407 time points at 1.5 ps against 6656 in 2057 at 1 ps, and its code-0 and code-128 delays grew by 0.36 ps
and 0.72 ps.

The bench at deec7b5 (before) and with this change (after) was run by `signoff sim` on the schematic at 3.2 GHz
(runs `line-*-base` and `line-*-after`). Each ran beside one other run of this work, at a load average of 8
to 13 on the 8-core machine.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | row limit |
|---|---|---|---|---|---|---|---|
| dmin_ps | 204.13 | 204.49 | 290.00 | 290.24 | 149.34 | 149.88 | at most 300 |
| dmax_ps | 696.90 | 697.62 | 1022.30 | 1022.80 | 490.18 | 491.17 | at least 430 |
| overlap_ps | 229.64 | 230.10 | 304.22 | 304.58 | 179.53 | 180.00 | at least 20 |
| time points, four bands | 7662 | 5241 | 8690 | 5937 | 7010 | 4800 | |
| cpu_s | 238.3 | 176.3 | 274.7 | 195.5 | 226.1 | 157.2 | |

The largest shift of a row is 0.47 ps on overlap_ps at ff, against the 1 ps that a twentieth of its limit
allows. The q figures moved by at most 0.004 ps and the bands chosen at 2.4 and 3.2 GHz are unchanged. The
insertion bench gave the same figures before and after at every corner (runs `ins-*-base` and `ins-*-after`).

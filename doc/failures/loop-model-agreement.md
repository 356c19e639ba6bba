# The loop model misses the transistor reversal at ss

The `loop` bench compares the loop model with the transistor run from the same start codes, on Dm − T
once an update (fb − ref at the detector pins). At tt the two agreed within 11.2 %, but with the first
model blocks the model reversed one update away from the transistors at ss and ff, which alone gives
33 % and 50 % against the 20 % row. The ramp slope and the limit cycle agreed within 4 % at ff.

| corner, start | run | Dm − T by update (ps) | agreement |
|---|---|---|---|
| tt, 71 (band 0) | transistors | −4.08 −2.39 −1.09 0.40 −1.09 0.40 | |
| | model | −4.89 −2.66 −1.38 0.09 −1.38 0.09 | 11.2 % |
| ss, 16 (band 0) | transistors | −4.97 −3.13 −1.09 1.09 −1.09 1.09 | |
| | model | −6.43 −4.77 −2.79 −0.68 1.47 −0.68 | 33.3 % |
| ss, 21 (band 0) | transistors | 5.52 3.27 1.09 −1.09 1.09 −1.09 | |
| | model | 3.63 1.47 −0.68 1.47 −0.68 1.47 | 33.3 % |
| ff, 98 (band 1) | transistors | −3.68 −1.65 0.33 −1.65 0.33 −1.65 | |
| | model | −4.00 −2.07 −0.13 1.80 −0.13 1.80 | 50.0 % |
| tt, 71, model blocks with the end-stage load | model | −4.41 −2.13 −0.86 0.61 −0.86 0.61 | 12.1 % |
| ss, 21, model blocks with the end-stage load | model | 4.11 1.94 −0.21 1.94 −0.21 1.94 | 33.3 % |
| ff, 98, model blocks with the end-stage load | model | −3.65 −1.73 0.21 −1.73 0.21 −1.73 | 3.7 % |

The model's master delay, taken from the model bench's line measurement at the same corner, sits below
the transistor loop at every code: by about 0.3 ps at tt, 0.3 to 0.5 ps at ff and 1.8 ps at ss. The
transistor loop at ff holds Dm − T at +0.33 ps on code 100, so an offset of 0.46 ps moves the model's
crossing past that code and its reversal one update later. At ss the offset is most of a fine step
(about 2.1 ps), from either start direction.

Two start codes were tried at ss (16 below and 21 above), and both gave 33.3 %. The offset lies in the
model's block data, which the loop bench uses as measured. The model's blocks were then measured with
each path's end stage loaded as in the loop, which brought the ff model within 0.12 ps of the
transistors (3.7 %) and the ss model to 1.3 to 1.4 ps below them, still one update early (33.3 %). Note that
a model offset larger than the distance of the transistor crossing from its nearest code moves the
reversal count, so the reversal term fails on offsets well below one step as well as on one more update
of latency.

## Master delay with WCK running

Short decks at ss, 3.2 GHz in band 0 held the master path (with the feedback and reference buffers, the
detector, div8 and the slave path at S = 5 on wck) at fixed codes with WCK running, and compared fb − ref
with the table of an earlier model bench run at the same corner and rate (schematic).

| code | composed table (ps) | running, div8 on wck, 20 ps edges (ps) | running, no div8, 18 ps edges (ps) |
|---|---|---|---|
| 19 | 312.29 | 313.46 | 313.36 |
| 20 | 314.44 | 315.66 | 315.56 |
| 21 | 316.61 | 317.90 | 317.81 |

The line is 1.1 to 1.2 ps slower with WCK running than the composed table. div8 and the loop's 20 ps edges
add only 0.1 ps of it. In the running deck the first edge after power-up gave Dm − T = +0.24 ps at code 19,
and every later edge gave +0.96 ps, settled from the second edge on and through each code change. An edge
that follows others down the line is therefore about 0.7 ps later than the first one, and the isolated
launches of the line deck miss this. With the running figure, code 19 sits at +0.96 ps and code 18 at
about −1.1 ps, close to the ±1.09 ps of the transistor loop.

The block measurement of the model and loop benches now runs one more transient in the last band measured. It holds the two codes on either
side of the table's crossing of one period, four periods for the first and three for the second, with WCK
running from the start, and takes Dm from the last two periods of each hold. The band's master table is
moved by the mean difference, printed as master_anchor_ps. The holds were later cut to three and two
periods (see the note on the model bench's CPU time).

| run (schematic) | master_anchor_ps | master anchor CPU (s) | result |
|---|---|---|---|
| loop bench, ss, start 21 | 1.20 | not printed | agree_pct 3.3 % (blocks 322 CPU s, transistor deck 965 CPU s) |
| model bench, ss, 3.2 GHz | 1.20 | 88 | lock_cycles 24, relock_cycles 11, dither_pp_ps 3.74, flag_strobe_err_ps −1.36, cpu_s 309 |

| corner, start | run | Dm − T by update (ps) | agreement |
|---|---|---|---|
| ss, 21 (band 0), with the master anchor | transistors | 5.52 3.27 1.09 −1.09 1.09 −1.09 | |
| | model | 5.30 3.14 0.99 −1.12 0.99 −1.12 | 3.3 % |

The model now reverses at the same update as the transistors at ss, and model_agreement is met there. The
loop bench was not run again at tt or ff with the master anchor, and the model bench was run only at ss,
3.2 GHz.

Note that the shift applies to the whole table. In acquisition the line carries one launched edge, so the
moved table is about 1 ps late there, which matters only for a band-search or binary-search decision
within 1 ps of T.

## ff with the master anchor

The CI run of the whole configuration (commit 5e98c46, schematic) then gave 12.1 % at tt and 3.3 % at ss, but
50 % at ff. There the anchor deck measured 310.37 ps at code 99 and 312.41 ps at code 100 with WCK running,
so the model reads −0.14 ps at code 100 (with the detector offset), while the transistor loop settles at
+0.33 ps on the same code.

| corner, start | run | Dm − T by update (ps) | agreement |
|---|---|---|---|
| ff, 98 (band 1), with the master anchor | transistors | −3.68 −1.65 0.33 −1.65 0.33 −1.65 | |
| | model | −4.00 −2.08 −0.14 1.79 −0.14 1.79 | 50.0 % |

The transistor crossing lies 0.33 ps from code 100 at ff, so any model error over 0.33 ps at that code
moves the first reversal by one update, which alone is 50 % at this start. The anchor deck and the loop
differ in the transistor run's 1.25 ps step ceiling (about +0.23 ps on Dm − T at tt, see the note on the
step ceiling), the code register and the slave's whole path on the clock net, and the divider's sel. This
is the third recorded attempt, and the row stays open at ff.

## Master anchor at the check run's step ceiling

The fourth attempt measures the loop bench's master anchor at the check run's own 1.25 ps step ceiling, so
that the model is compared with a run that carries the same numerical error. The model bench keeps its 1 ps
anchor. The runs were made with `signoff sim` at each corner on commit 7648a08 (schematic, 3.2 GHz).

| corner | anchor codes | Dm at 1 ps, CI run at aa79a99 (ps) | Dm at 1.25 ps, this run (ps) |
|---|---|---|---|
| tt | 73, 74 | 311.12, 312.61 | 311.42, 312.90 |
| ss | 19, 20 | 313.46, 315.66 | 313.59, 315.78 |
| ff | 99, 100 | 310.37, 312.41 | 310.85, 312.83 |

The 1.25 ps ceiling moves the running master delay by +0.30 ps at tt, +0.12 ps at ss and +0.45 ps at ff.

| corner, start | run | Dm − T by update (ps) | agreement |
|---|---|---|---|
| tt, 71 (band 0) | transistors | −4.08 −2.39 −1.09 0.40 −1.09 | |
| | model | −4.63 −2.35 −1.07 0.39 −1.07 | 12.1 % |
| ss, 21 (band 0) | transistors | 5.52 3.27 1.09 −1.09 1.09 | |
| | model | 5.43 3.26 1.11 −0.99 1.11 | 3.3 % |
| ff, 98 (band 1) | transistors | −3.68 −1.65 0.33 −1.65 0.33 | |
| | model | −3.55 −1.63 0.31 −1.63 0.31 | 3.7 % |

The model now reverses at the same update as the transistors at every corner, and model_agreement is met at
ff with 3.7 %. The model is within 0.10 ps of the transistors at every code the check run visits at ss, and
within 0.13 ps at ff. At tt it is within 0.04 ps from code 72 up but 0.55 ps early at code 71, and the ramp
slope term this gives still sets 12.1 %. The figures at tt and ss did not change, because a shift of the
whole table leaves the slope and the peak to peak as they were.

At ss the moved table puts code 18 at −0.99 ps and code 19 at +1.11 ps, so the lock code chosen from it is 18
instead of 19, and the start (21) is three codes off instead of two. The transistor loop holds 18 and 19 at
−1.09 and +1.09 ps. At ff the settling run on the model raises its lock flag one update sooner than before
(settle_settle_updates 6 instead of 7).

## ff with the estimated loads, after the wire-load repairs

With the cells resized for the doubled wire loads (div8, code_reg, dcei and strobe_buf), the loop bench at ff
with wire_factor = 1 gave 33.3 % in the run of `make wire-loads` at 59e22cf (band 1, lock code 98, start
101). The check run went 101, 100, 99, 98, 99, and the model went to 97 from 98:

| code | 101 | 100 | 99 | 98 |
|---|---|---|---|---|
| transistors, Dm − T (ps) | 6.17 | 4.08 | 2.02 | −0.08 |
| model, Dm − T (ps) | 6.01 | 3.98 | 1.94 | −0.06 |

The two agree within 0.16 ps at every code. At code 98 Dm lies 0.08 ps short of the period, and the
detector's threshold measured at this corner is −0.33 ps, so the model reads fb as late and steps down while
the detector in the loop stepped up. Its threshold in the loop therefore lies above −0.08 ps
rather than at −0.33 ps. The updates to the first reversal then differ by one, which the comparison counts
as a third. The row is judged at the doubled loads, where the same corner gave 3.97 % (band 0, lock code
114). The threshold's difference between the detector bench and the loop was not traced further.

## A decision at the threshold counted as a whole update

The ff run with the estimated loads above scored 33 % while the ramps agreed within 0.16 ps at every update.
Its fourth update sits on a code whose Dm − T lies within a few hundredths of a picosecond of the
detector's threshold, so the model and the detector in the loop decide that update differently, and the
updates to the first reversal differ by one. The cause is the reversal count. It turns a difference of a
few femtoseconds at one code into a whole update whenever that code lies within the tables' accuracy of the
threshold, and a loop at any rate can land there.

The reversal term is now the turn. Each ramp is interpolated to the detector's threshold, or extended at its
mean slope where it turns just short of it, and one update is added for every update that lay more than
0.2 ps past the threshold and still did not turn the loop. The model's tables lay within 0.16 ps of the
transistor loop at every code the check run visited at ss and ff. A model with one more update of latency
still fails, by its turn and its limit cycle (`tests/test_measure.py`, `tests/test_loop.py`), and two ramps
that straddle the threshold by 0.03 ps agree within 0.5 %. Ramp slope and limit-cycle peak to peak are kept
as they were.

The loop bench at ff with the estimated loads (`signoff sim signoff/strobe_dll.toml loop --corner
ff_0p735v_m40c --at wire_factor=1` at 5710e12, schematic, 1357 CPU s) started at code 101 in band 1 with the
detector's threshold at −0.09 ps:

| run | master codes | Dm − T by update (ps) |
|---|---|---|
| transistors | 101 100 99 98 99 | 6.17 4.08 2.02 −0.08 2.02 |
| model | 101 100 99 98 97 | 6.01 3.98 1.94 −0.06 −2.11 |

Code 98 sits 0.01 ps (transistors) and 0.03 ps (model) above the threshold that the blocks measured in this
run. The detector in the loop stepped up there, so its threshold in the loop lies a few hundredths of a
picosecond above the bench's. The −0.33 ps quoted in the section above is the detector bench's offset,
referred to the common clock source ahead of the two ckbufs, and not the threshold at the detector's pins
that the model uses. The turn is update 3.01 in both, and model_agreement is 2.4 % (ramp slope), where the
reversal count gave 33 %.

# strobe_dll

strobe_dll is clock IP for the write path of a wide stacked-memory PHY. It is a digital master-slave DLL
that takes the forwarded write clock WCK at 2.4 to 3.2 GHz and places each channel's strobe a quarter
period late (78.1 to 104.2 ps), with no trim. It is designed pre-layout on the ASAP7 predictive FinFET kit
at 0.7 V ±5 % from −40 to 110 °C, in hand-written SPICE with the loop logic in SystemVerilog.

The master path is locked to one WCK period. Its fixed delay is built from three replicas of the slave's
code-0 path in front of its own coarse line, so the master insertion is four times the slave's and the
slave, steered by a quarter of the master code, lands on a quarter period at every corner and band for a
strobe load that spreads with the macro's capacitors. After reset the logic calibrates itself: a band search
picks the fastest of four delay bands that reaches one period, binary searches of the coarse tap and the fine
weight follow through single launched edges, and bang-bang tracking takes over. Standby keeps every code.
With the register bit FAST set, as it is after reset, the loop relocks from them by a windowed search of 4,
2 and 1 master codes around the kept code, one decision an update, while the slave code steps one code an
update to a quarter of the master's, and the flag rises 7 updates after the standby pin falls. With FAST clear
it relocks by tracking, as before.

```
 wck ─┬─► master: 3 × slave code-0 replica (17.5 fF each) ─► dcell0 + 16 dcell + dummy (band) ═A/B═► dcei ─► strobe_buf (20 fF) ─► ckbuf ─► bbpd.fb
      ├─► ckbuf (reference, matched to the fb one) ────────────────────────────────────────────────────────────────► bbpd.ref
      ├─► div8 ─► uclk (WCK/8), en_m, hold_m, en_s, sel, ld
      └─► slave: dcell0 + 4 dcell + dummy (band) ═A/B═► dcei ─► strobe_buf ─► strobe (20 fF)
 bbpd.up ─► logic at uclk ─► master codes ─► master line
                          └─► slave codes ─► code_reg (strobe falling edge, loads while ld) ─► slave line
```

## Results

Every figure comes from one run of `make test` on a clean clone (commit 8eb156f), in which `signoff run`
took each bench at the corners tt (0.70 V, 25 °C), ss (0.665 V, 110 °C) and ff (0.735 V, −40 °C), at 3.2 GHz
unless a rate is given. Figures marked schematic are simulated on the transistor netlists at the layout step
of this kit: nothing analog is drawn on ASAP7, so every local net carries the doubled wire load, 0.30 fF
(wire_factor = 2 at every corner). The datasheet's margin table gives every row of the same run with its
margin (`make margins`), and an older table gives the rows with the estimated 0.15 fF as well, from
`make wire-loads` at 5794100. Figures marked model come from the sampled loop model, whose blocks the same
bench measures on the schematic at that corner. The flow's figures come from the routed
logic with the kit's slow, fast and typical libraries.

| figure | limit | tt | ss | ff | bench | from |
|---|---|---|---|---|---|---|
| shortest master delay (ps) | ≤ 300 | 204.5 | 290.2 | 149.9 | `line` | schematic |
| longest master delay (ps) | ≥ 430 | 697.6 | 1022.8 | 491.2 | `line` | schematic |
| least overlap of adjacent bands (ps) | ≥ 20 | 230.1 | 304.6 | 180.0 | `line` | schematic |
| insertion error ins_s − ins_m/4, strobe load 20 fF × cscale (ps) | ±1.0 | 0.38 | −0.11 | 0.64 | `insertion` | schematic |
| interpolator monotonic | 1 | 1 | 1 | 1 | `interp` | schematic |
| interpolator DNL over both lines' codes 0 to 32, across pair boundaries and into the top code (LSB) | ≤ 0.5 | 0.34 | 0.35 | 0.35 | `interp` | schematic |
| interpolator INL over the same sequences (LSB), stretch | ≤ 0.5 | 1.13 | 1.63 | 0.81 | `interp` (missed) | schematic |
| quarter error under mismatch, worse strobe edge, largest \|mean ± 3σ\| of 20 seeds (ps) | ≤ 8 | 4.64 | 3.67 | 4.02 | `line_mismatch` | schematic |
| lock from reset at 2.4 GHz (updates) | ≤ 128 | 25 | 24 | 30 | `model` | model |
| lock from reset at 3.2 GHz (updates) | ≤ 128 | 25 | 24 | 25 | `loop`, model runs | model |
| relock after ±2 % through standby, the worse, at 2.4 GHz (updates) | ≤ 32 | 12 | 11 | 11 | `model` | model |
| relock after ±2 % through standby, the worse, at 3.2 GHz (updates) | ≤ 32 | 12 | 10 | 12 | `loop`, model runs | model |
| relock after ±2 % through standby with FAST = 1, the worse, at 2.4 and 3.2 GHz (updates), project row | ≤ 9 | 7 | 7 | 7 | `model`, `loop` model runs | model |
| relock with no frequency change, FAST = 1, at 2.4 and 3.2 GHz (updates), project row | ≤ 7 | 7 | 7 | 7 | `model`, `loop` model runs | model |
| rising / falling strobe − T/4 at the FAST relock flag, 2.4 GHz (ps), project row | ±5 | +0.64 / +3.09 | −2.49 / +1.76 | −1.01 / −1.15 | `model` | model |
| rising / falling strobe − T/4 at the FAST relock flag, 3.2 GHz (ps), project row | ±5 | +0.38 / +2.82 | −1.63 / +3.28 | +0.32 / +2.30 | `loop`, model runs | model |
| dither jitter, largest strobe step, at 2.4 GHz (ps) | ≤ 4 | 2.31 | 3.21 | 3.17 | `model` | model |
| dither jitter, largest strobe step, at 3.2 GHz (ps) | ≤ 4 | 2.31 | 3.16 | 1.77 | `loop`, model runs | model |
| dither jitter at ss, 2.4 GHz alone, the planted slip's row (ps) | ≤ 4 | | 3.21 | | `model` | model |
| rising strobe − T/4 at the lock flag, 2.4 GHz (falling edge beside it) (ps) | ±5 | −1.59 (3.03) | −1.99 (3.36) | −3.14 (−2.31) | `model` | model |
| rising strobe − T/4 at the lock flag, 3.2 GHz (falling edge beside it) (ps) | ±5 | 1.91 (4.20) | −3.22 (3.28) | 0.32 (2.30) | `loop`, model runs | model |
| master table's step less the launched step at the nearest boundaries, 2.4 GHz (ps) | ±0.3 | 0.18 | 0.15 | 0.06 | `model` | model and schematic |
| the same at 3.2 GHz (ps) | ±0.3 | 0.13 | −0.08 | 0.19 | `loop` | model and schematic |
| closed loop on transistors reaches and holds lock | 1 | 1 | 1 | 1 | `loop` | schematic and model |
| quarter error in lock, worse edge, before any trim (ps) | ±5 | 3.03 | 2.37 | 2.42 | `loop`, transistor run | schematic |
| model against transistors on a phase step (%) | ≤ 20 | 2.0 | 4.7 | 6.1 | `loop` | model and schematic |
| supply power of the analog blocks in lock (µW) | ≤ 2000 at tt | 865 |  |  | `loop`, transistor run | schematic |
| power of the routed logic in tracking, 400 MHz (µW) | ≤ 2000 | 283 |  |  | `flow` | typical library |
| power of the analog blocks and the logic (µW) | ≤ 2000 | 1148 |  |  | goal | schematic and typical library |
| worst setup slack, slow and fast libraries, 5 % derate (ps) | ≥ 0 | 93.7 |  |  | `flow` | routed logic |
| worst hold slack, slow and fast libraries, 5 % derate (ps) | ≥ 0 | 22.4 |  |  | `flow` | routed logic |
| violations left by the detailed router | 0 | 0 |  |  | `flow` | routed logic |
| acquisition decisions right, launched through div8 | 1 | 1 | 1 | 1 | `acquisition` | schematic |
| strobe shift for 14 mV pp of 100 MHz ripple (ps) | ≤ 6 | 1.34 |  |  | `ripple` | schematic |
| detector threshold, tracking (ps) | ±3 | −0.84 | −1.24 | −0.39 | `bbpd` | schematic |
| detector threshold, acquisition against tracking (ps) | ≤ 1 | 0.02 | 0.01 | 0.02 | `bbpd` | schematic |
| detector resolve time for 1 ps of skew (ps) | ≤ 156 | 40.8 | 56.3 | 30.6 | `bbpd` | schematic |
| divider correct at 3.2 GHz | 1 | 1 | 1 | 1 | `div8` | schematic |
| divider correct at 4 GHz | 1 | 1 | 1 | 1 | `div8` | schematic |
| slave register setup plus hold (ps) | ≤ 15 | 5.0 | 8.0 | 3.0 | `code_reg` | schematic |
| strobe running after reset release, worst bad start (WCK cycles) | ≤ 2 | 0.45 | 0.52 | 0.41 | `slave_reset` | schematic |
| logic bench failures, of 3553 checks | 0 | 0 |  |  | `logic` (cocotb) | model |
| logic outputs unknown after reset | 0 | 0 |  |  | `logic` (Icarus) | logic |
| added strobe random jitter, worse edge, rms (ps), stretch | ≤ 0.5 | 0.097 | 0.104 | 0.069 | `noise` | schematic, estimate |

The specification's relock rows run with FAST = 0, written after the lock, so that they keep the tracking
relock they were met with; the project rows marked FAST run the windowed relock. The random jitter is an estimate from device noise and simulated edge sensitivities (`noise` bench), not a
measured spread. Limits without a number in the specification's list are the project's own rows, taken from the plan's
budgets and the design review. The datasheet (`doc/datasheet.rst`) describes the blocks, ports, registers,
sequencer and model. Open rows and parts not built yet are listed in `signoff/pending`, which CI prints.

### The closed loop in CI

The whole transistor loop from eight codes off (`loop_direct`, 1558 devices before the band loads gained their
transmission gates) took 47 to 82 CPU minutes a corner when it was last run, before the sequencer existed, so
CI runs the `loop` bench in the two-run form of the specification. The bench measures the model's blocks once
at the corner, with the band-search check and the slave anchors as the model bench measures them, and first
runs the model's lock from reset, relock after ±2 % through standby and dither on them at 3.2 GHz. The rows at
3.2 GHz take those figures, and the `model` bench runs at 2.4 GHz alone. The loop bench then picks the lock
code from the same tables and writes a start two or three codes off lock through RESTORE in the first update.
Its settling run closes the real logic under cocotb around the model from that start. Its transistor run holds
every analog block and the cosimulated logic for five updates from the same start (a sixth where the codes
have not turned by then), probes fb and ref, and measures Dm − T at every update. The master table of the
model is anchored at the transistor run's own step ceiling, so that both carry the same numerical error. The
bench checks that every update lasts eight WCK cycles, that every correction has the sign the measured tables
give and that the code holds, and it compares the model with the transistors on the ramp slope, the turn (each
ramp's crossing of the detector's threshold, interpolated, plus any update that lay more than 0.2 ps past it
without turning the loop) and the limit cycle's peak to peak. The quarter error is the worse of the two strobe
edges, and it and the power come from the transistor run.

### The whole loop on transistors

Two benches outside CI run every analog block on transistors (1846 devices) with the logic cosimulated at
tt and 3.2 GHz, each after the same block measurement and model runs as the loop bench. `make` runs
`whole_lock` from reset release through the band search, the binary searches and tracking to the lock flag.
The model takes its acquisition decisions from the tracking table plus the delay a single gated edge
gains after the line has idled for an update, measured by the block measurement's launch deck at the lock
code below the period (+1.66 ps at tt, 3.2 GHz). At 73caa4b `whole_lock` went through exactly the model's
master codes in every update (band search at 120, zero check, coarse 64, 32, 48, 56, fine 60, 58, 59) and
locked in 25 updates (62.5 ns) as the model did, in band 0 at codes 61 and 15, with the rising strobe at
+0.78 ps and the falling one at +3.03 ps from T/4 (model +0.38 and +2.67 ps). Its transistor run took 3113
CPU s and the bench 3516 s. `make relock` runs `whole_relock`, which writes the model's lock codes through
RESTORE, locks, enters standby, steps WCK by +2 % and leaves standby with FAST = 1. At 4c9aba0 it relocked
in 7 updates (17.2 ns), as the model did, with the strobe at +0.10 and +2.28 ps from T/4; its transistor
run took 3252 CPU s and the bench 3661 s. The datasheet gives both runs.

`doc/plots/` holds the lock transient of the whole loop from reset and its relock (drawn by `make` and
`make relock` from the runs above), the model's lock from reset at tt, 3.2 GHz (the loop bench's model
runs) and at ss, 2.4 GHz (model bench), drawn by the plot step of `make model-plot` from the CI run at
f8588ea, the interpolator's transfer and DNL over codes 0 to 32 on both lines at tt, drawn by the plot step
of `make interp-plot` from the CI run at 5cc7fee, and the random jitter estimate by source at tt
(`make noise-plot`, from the noise bench at 26056c1). The tuning curves of every band and the interpolator's steps at ss,
both at the estimated and the doubled wire loads, come from `make tuning-curves` and `make wire-loads`.

### CI time

The last CI run, at commit 8eb156f (`time bash .ci/run` in a clean clone with an empty HOME and nothing
beside it), passed with SIGNOFF PASS, 711 tests, 49 of 49 rows and 4 of 4 planted faults caught. It took 39.9
minutes on 8 cores and 220.9 CPU minutes in all: 0.6 minutes of setup and tests, 32.3 minutes of rows (209.0
CPU minutes over 39 runs) and 7.0 minutes of planted faults. `whole_lock` ran beside it on one core for its
first 44 minutes. CI must stay within 200 CPU minutes, so that a machine with two cores stays inside the
120-minute cut, and is budgeted at 130 CPU minutes before the modes and 160 with them on a machine as fast as
the one of the run at 0ddc0b1 (172.2 CPU minutes, `flow` bench 822 CPU s). **This run missed the 200 CPU
minutes and the 30-minute aim**, and `signoff/pending` holds the miss with its phase times.

The `flow` bench took 1507 CPU s, but its logic grew from 1941 to 2660 cells with fast relock, so it is no
longer the speed reference for this run. The loop and model benches, whose work changed only by the launch
deck and a few model runs, took 1.32 and 1.39 times their CPU at 0ddc0b1 once those are taken out, which puts
the run at about 160 to 167 CPU minutes at 0ddc0b1's speed, against 172.2 then. The cuts of this run (the
noise bench's staggered kicks, step ceilings of the small benches and the line bench, one interpolator probe a
band, the seed runs' ceiling at ff, decks that save only what they write, the master anchor's shorter first
hold) took out about a quarter of those benches' CPU (about 27 CPU minutes at 0ddc0b1's speed, from
before and after runs of each bench by hand), and the acquisition launch deck, the fast relock runs and the larger logic
put about half of it back. The cuts measured, taken or not, are in the CPU notes under
`doc/failures/`. `make signoff` ends with the CPU of each run, from the `cpu_s` figure that every command
bench prints (`strobe_dll/cpu_table.py`). In the run at 8eb156f:

| bench | tt | ss | ff |
|---|---|---|---|
| `loop` (with the model runs at 3.2 GHz) | 1046 s | 959 s | 1082 s |
| `model` at 2.4 GHz | 548 s | 568 s | 699 s |
| `interp` (both lines to the top code) | 590 s | 572 s | 602 s |
| `line_mismatch` (both strobe edges) | 549 s | 492 s | 623 s |
| `flow` (speed reference until this run) | 1507 s | | |
| `noise` (random jitter estimate) | 172 s | 197 s | 359 s |
| `acquisition` | 243 s | 240 s | 228 s |
| `line` | 175 s | 199 s | 161 s |
| `div8` | 66 s | 78 s | 69 s |
| `logic` | 60 s | | |
| `bbpd` | 51 s | 48 s | 45 s |
| `code_reg` | 38 s | 38 s | 39 s |
| `slave_reset` | 37 s | 38 s | 36 s |
| `ripple` | 26 s | | |
| `insertion` | 18 s | 23 s | 15 s |

A second clean-clone run at 91cf24f, after a model change that moves no figure and with nothing beside it,
passed with SIGNOFF PASS and the same 49 rows and 4 faults in 36.3 minutes on 8 cores and 217.7 CPU minutes
(rows 28.7 minutes with 205.8 CPU minutes over 39 runs, planted faults 6.8 minutes, `flow` bench 1381 CPU s),
with the loop, model, interp, line_mismatch and noise benches within 10 % of the table above at every corner.
A third clean-clone run at 3495671, which changed only documents, passed with SIGNOFF PASS and the same 49
rows and 4 faults in 12.3 minutes on 8 cores and 67.6 CPU minutes (setup and tests 0.2 minutes, rows 9.4
minutes with 63.3 CPU minutes over 39 runs, planted faults 2.8 minutes, `flow` bench 456 CPU s) on a faster
machine. Every simulation bench took 0.27 to 0.40 of its CPU at 8eb156f (0.27 to 0.34 for those above 100 CPU
s there), the `flow` bench 0.30 and the `logic` bench, which runs in Icarus, 0.18, and every row's figure
printed as before, so the work is the same and the estimate at 0ddc0b1's speed stands. In the run at 3495671:

| bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 350 s | 316 s | 368 s |
| `model` | 157 s | 160 s | 208 s |
| `interp` | 166 s | 161 s | 170 s |
| `line_mismatch` | 157 s | 138 s | 188 s |
| `flow` | 456 s | | |
| `noise` | 54 s | 60 s | 105 s |
| `acquisition` | 70 s | 68 s | 70 s |
| `line` | 47 s | 56 s | 43 s |
| `div8` | 24 s | 24 s | 24 s |
| `logic` | 11 s | | |
| `bbpd` | 16 s | 16 s | 15 s |
| `code_reg` | 12 s | 12 s | 12 s |
| `slave_reset` | 11 s | 11 s | 11 s |
| `ripple` | 8 s | | |
| `insertion` | 7 s | 7 s | 6 s |

Outside CI, `whole_lock` took 3516 CPU s at tt (3113 s of it the transistor run) at 73caa4b, and
`whole_relock` 3661 CPU s (3252 s of it the transistor run) at 4c9aba0.

The earlier runs and their CPU cuts are recorded in the CPU notes under `doc/failures/`.

## Use

The project needs the `signoff` command (installed on the project's machines), ngspice 45 with OSDI,
Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT` and OpenROAD-flow-scripts with OpenROAD under
`$FLOW_HOME`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed
off. In the CI run at 8eb156f every row that it judges was met and its verdict was SIGNOFF PASS, with the
stretch row random_jitter met and the stretch row interp_inl missed. The project's own open items stand in
`signoff/pending`, which CI prints and signoff does not judge: the stretch INL row (out of reach after three
recorded attempts), the duty-cycle corrector and the lane array of the plan's modes, which are not built
yet, and the plan budgets for CPU and cell count, which gate nothing.

Set up and run the whole loop on transistors at tt, 3.2 GHz, from reset to the lock flag (about 60 CPU
minutes on one core), with its lock-transient plot in `doc/plots/`:

    make

Run the tests and the whole sign-off (this is what CI runs):

    make test

`make relock` runs the whole loop on transistors from a RESTORE write through standby and a 2 % WCK step to
the new lock flag with FAST = 1 (about 60 CPU minutes), with its plot. `make bench BENCH=line CORNER=ss_0p665v_110c` runs
one bench at one corner, `make flow` the logic through the flow, `make loop CORNER=...` the loop bench, and `make model-plot CORNER=...` the model and loop benches with
the model's lock-from-reset plots at 2.4 and 3.2 GHz, and `make noise-plot` the noise bench at tt with its
plot of the jitter by source. After `make test`, `make margins` writes the datasheet's characteristics, margin
and strobe-edge tables from that run. `make logic-cases` measures every band at the three
corners and writes the logic bench's block data in `tests/cases`, stamped with a hash of the cells, decks,
table builder and code map they came from. Three targets run outside CI and write what the datasheet includes: `make wire-loads`
runs every row's bench at every corner with the estimated and the doubled wire loads (`doc/wire_loads.rst` and
the interpolator's steps at ss), `make tuning-curves` draws the master line's delay against code for every
band, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(`doc/crossings.rst`). `.ci/run` installs ngspice, Icarus Verilog and Yosys from Debian's packages where the
machine lacks them. Python packages come from PyPI (numpy, pytest, matplotlib, cocotb) into `build/venv`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the parents `master_line`, `slave_line` and `dll_analog` |
| `rtl/` | the loop logic (`dll_ctrl`, `dll_code_map`) and the cosimulation wrapper `dll_cosim` |
| `flow/` | the flow configuration, SDC and script that take the logic through OpenROAD, and its activity testbench |
| `strobe_dll/` | bench scripts, the measurement code they share, the loop model and its cocotb harness |
| `benches/` | deck templates of the command benches, the mismatch and acquisition decks and the logic's reset test |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement code and the model, the logic testbenches, planted faults and test inputs |
| `doc/` | datasheet, design review, design failures and plots |

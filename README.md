# strobe_dll

strobe_dll is clock IP for the write path of a wide stacked-memory PHY. It is a digital master-slave DLL
that takes the forwarded write clock WCK at 2.4 to 3.2 GHz and places each channel's strobe a quarter
period late (78.1 to 104.2 ps), with no trim. It is designed pre-layout on the ASAP7 predictive FinFET kit
at 0.7 V ±5 % from −40 to 110 °C, in hand-written SPICE with the loop logic in SystemVerilog.

The master path is locked to one WCK period. Its fixed delay is built from three replicas of the slave's
code-0 path in front of its own coarse line, so the master insertion is four times the slave's and the
slave, steered by a quarter of the master code, lands on a quarter period at every corner and band. After
reset the logic calibrates itself: a band search picks the fastest of four delay bands that reaches one
period, binary searches of the coarse tap and the fine weight follow through single launched edges, and
bang-bang tracking takes over. Standby keeps every code, so the loop relocks from them in a few updates.

```
 wck ─┬─► master: 3 × slave code-0 replica (17.5 fF each) ─► dcell0 + 16 dcell (band) ═A/B═► dcei ─► strobe_buf (20 fF) ─► ckbuf ─► bbpd.fb
      ├─► ckbuf (reference, matched to the fb one) ────────────────────────────────────────────────────────► bbpd.ref
      ├─► div8 ─► uclk (WCK/8), en_m, hold_m, en_s, sel, ld
      └─► slave: dcell0 + 4 dcell (band) ═A/B═► dcei ─► strobe_buf ─► strobe (20 fF)
 bbpd.up ─► logic at uclk ─► master codes ─► master line
                          └─► slave codes ─► code_reg (strobe falling edge, loads while ld) ─► slave line
```

## Results

Every figure comes from one run of `make test` on a clean clone (commit d32c07c), in which `signoff run`
took each bench at the corners tt (0.70 V, 25 °C), ss (0.665 V, 110 °C) and ff (0.735 V, −40 °C), at
3.2 GHz unless a rate is given. Figures marked schematic are simulated on the transistor netlists at the
layout step of this kit: nothing analog is drawn on ASAP7, so every local net carries the doubled wire load,
0.30 fF (wire_factor = 2 at every corner). The datasheet's margin table gives every row with the estimated
0.15 fF as well, from `make wire-loads` at 59e22cf. Its figures at 0.30 fF are the same as these except in
the detector rows, whose bench now brackets the threshold to 0.04 ps, and in the model's rows at tt,
2.4 GHz, whose table corrections now go to the band that the loop locks in (see CI time below). Figures
marked model come from the sampled loop model, whose blocks the same bench measures on the schematic at that corner. The
flow's figures come from the routed logic with the kit's slow, fast and typical libraries.

| figure | limit | tt | ss | ff | bench | from |
|---|---|---|---|---|---|---|
| shortest master delay (ps) | ≤ 300 | 206.0 | 293.3 | 150.6 | `line` | schematic |
| longest master delay (ps) | ≥ 430 | 701.4 | 1029.0 | 493.4 | `line` | schematic |
| least overlap of adjacent bands (ps) | ≥ 20 | 232.3 | 307.6 | 181.7 | `line` | schematic |
| insertion error ins_s − ins_m/4 (ps) | ±1.0 | 0.31 | −0.24 | 0.63 | `insertion` | schematic |
| interpolator monotonic | 1 | 1 | 1 | 1 | `interp` | schematic |
| interpolator DNL (LSB) | ≤ 0.5 | 0.27 | 0.33 | 0.22 | `interp` | schematic |
| interpolator INL (LSB), stretch | ≤ 0.5 | 0.74 | 0.90 | 0.46 | `interp` (missed at tt, ss) | schematic |
| quarter error under mismatch, largest \|mean ± 3σ\| of 20 seeds (ps) | ≤ 8 | 2.73 | 2.86 | 3.75 | `line_mismatch` | schematic |
| lock from reset, 2.4 and 3.2 GHz (updates) | ≤ 128 | 24, 24 | 24, 24 | 30, 24 | `model` | model |
| relock after ±2 % through standby, the worse (updates) | ≤ 32 | 12, 11 | 11, 10 | 11, 13 | `model` | model |
| dither jitter, largest strobe step, 2.4 and 3.2 GHz (ps) | ≤ 4 | 2.00, 2.00 | 2.87, 2.75 | 3.43, 1.68 | `model` | model |
| dither jitter at ss, 3.2 GHz alone, the planted slip's row (ps) | ≤ 4 | | 2.75 | | `model` | model |
| rising strobe − T/4 at the lock flag, 2.4 and 3.2 GHz (ps) | ±5 | 1.64, 2.16 | 1.16, −1.45 | −2.13, 2.49 | `model` | model |
| closed loop on transistors reaches and holds lock | 1 | 1 | 1 | 1 | `loop` | schematic and model |
| quarter error in lock, worse edge, before any trim (ps) | ±5 | 3.62 | 3.28 | 4.51 | `loop`, transistor run | schematic |
| model against transistors on a phase step (%) | ≤ 20 | 7.6 | 3.6 | 4.0 | `loop` | model and schematic |
| supply power of the analog blocks in lock (µW) | ≤ 2000 at tt | 800 |  |  | `loop`, transistor run | schematic |
| power of the routed logic in tracking, 400 MHz (µW) | ≤ 2000 | 245 |  |  | `flow` | typical library |
| power of the analog blocks and the logic (µW) | ≤ 2000 | 1045 |  |  | goal | schematic and typical library |
| worst setup slack, slow and fast libraries, 5 % derate (ps) | ≥ 0 | 69.9 |  |  | `flow` | routed logic |
| worst hold slack, slow and fast libraries, 5 % derate (ps) | ≥ 0 | 17.4 |  |  | `flow` | routed logic |
| violations left by the detailed router | 0 | 0 |  |  | `flow` | routed logic |
| acquisition decisions right, launched through div8 | 1 | 1 | 1 | 1 | `acquisition` | schematic |
| strobe shift for 14 mV pp of 100 MHz ripple (ps) | ≤ 6 | 1.26 |  |  | `ripple` | schematic |
| detector threshold, tracking (ps) | ±3 | −0.84 | −1.24 | −0.39 | `bbpd` | schematic |
| detector threshold, acquisition against tracking (ps) | ≤ 1 | 0.02 | 0.01 | 0.02 | `bbpd` | schematic |
| detector resolve time for 1 ps of skew (ps) | ≤ 156 | 40.8 | 56.3 | 30.6 | `bbpd` | schematic |
| divider correct at 3.2 GHz | 1 | 1 | 1 | 1 | `div8` | schematic |
| divider correct at 4 GHz | 1 | 1 | 1 | 1 | `div8` | schematic |
| slave register setup plus hold (ps) | ≤ 15 | 5.0 | 8.0 | 3.0 | `code_reg` | schematic |
| strobe running after reset release, worst bad start (WCK cycles) | ≤ 2 | 0.45 | 0.52 | 0.41 | `slave_reset` | schematic |
| logic bench failures, of 2068 checks | 0 | 0 |  |  | `logic` (cocotb) | model |
| logic outputs unknown after reset | 0 | 0 |  |  | `logic` (Icarus) | logic |

Limits without a number in the specification's list are the project's own rows, taken from the plan's
budgets and the design review. The datasheet (`doc/datasheet.rst`) describes the blocks, ports, registers,
sequencer and model. Open rows and parts not built yet are listed in `signoff/pending`, which CI prints.

### The closed loop in CI

The whole transistor loop from eight codes off (`loop_direct`, 1558 devices before the band loads gained
their transmission gates) took 47 to 82 CPU minutes a corner when it was last run, before the sequencer
existed, so CI runs the `loop` bench in the two-run form of the specification. The bench measures the
model's blocks at the corner for the band the search takes, picks the lock code from them, and writes a
start two or three codes off lock through RESTORE in the first update. Its settling run closes the real
logic under cocotb around the model from that start. Its transistor run holds every analog block and the
cosimulated logic for five updates from the same start (a sixth where the codes have not turned by then),
probes fb and ref, and measures Dm − T at every update. Its model runs on a master table anchored at the
transistor run's own step ceiling, so that both carry the same numerical error. The settling run reads no strobe delay, so the bench skips the slave anchors that the model bench measures. The bench checks that every update lasts eight WCK cycles, that every correction has the sign the
measured tables give and that the code holds, and it compares the model with the transistors on the ramp
slope, the turn (each ramp's crossing of the detector's threshold, interpolated, plus any update that lay
more than 0.2 ps past it without turning the loop) and the limit cycle's peak to peak. The quarter error is the worse
of the two strobe edges, and it and the power come from the transistor run.

`doc/plots/` holds the model's lock from reset at tt, 3.2 GHz and at ss, 2.4 GHz (model bench, drawn by
`make model-plot`), the interpolator's transfer and DNL over codes 0 to 24 on a line stepped as the master
line at tt (`make interp-plot`) and the lock transient of the whole transistor loop at tt (`make plots` after
`make loop-direct`, drawn from the first loop, before the band repair and the sequencer). The tuning curves
of every band and the interpolator's steps at ss, both at the estimated and the doubled wire loads, come from
`make tuning-curves` and `make wire-loads`.

### CI time

The last CI run, at commit d32c07c (`time bash .ci/run` in a clean clone with an empty HOME and nothing
beside it), took 23.3 minutes on 8 cores and 139.3 CPU minutes in all: 0.2 minutes of tests, 18.6 minutes of
rows (130.2 CPU minutes over 39 runs) and 4.2 minutes of planted faults. CI must stay within 200 CPU minutes,
so that a machine with two cores stays inside the 120-minute cut, and aims at 30 minutes. Both are met. The
run before it, at 28cebd1, gave the same 98 figures on a slower machine state and took 30.9 minutes and
193.6 CPU minutes (26.0 minutes of rows, 184.5 CPU minutes, and 3.7 minutes of faults), so the CPU limit
holds with little to spare when the machine is slow. `make signoff` ends with the CPU of each run, from the
`cpu_s` figure that every command bench prints (`strobe_dll/cpu_table.py`). In the two runs:

| bench | tt | ss | ff | at 28cebd1 (tt, ss, ff) |
|---|---|---|---|---|
| `loop` | 687 s | 619 s | 715 s | 837, 728, 814 s |
| `model` at 2.4 and 3.2 GHz | 280, 242 s | 289, 240 s | 379, 262 s | 522/454, 499/443, 597/404 s |
| `line_mismatch` | 325 s | 271 s | 449 s | 559, 470, 726 s |
| `flow` | 775 s | | | 863 s |
| `acquisition` | 201 s | 195 s | 197 s | 234, 234, 232 s |
| `line` | 190 s | 215 s | 179 s | 323, 371, 302 s |
| `div8` | 99 s | 104 s | 100 s | 117, 117, 112 s |
| `interp` | 80 s | 84 s | 84 s | 164, 160, 166 s |
| `slave_reset` | 67 s | 67 s | 64 s | 67, 68, 65 s |
| `code_reg` | 47 s | 50 s | 46 s | 59, 52, 48 s |
| `bbpd` | 37 s | 36 s | 38 s | 45, 44, 41 s |
| `logic` | 37 s | | | 62 s |
| `insertion` | 15 s | 17 s | 14 s | 14, 19, 16 s |
| `ripple` | 12 s | | | 23 s |

The run at 4f11863 took 229.6 CPU minutes. Since then the benches simulate less for the same rows. The
detector decks use two-cycle updates and a finer bracket, a band that the band search passes over is
measured only where the search reads it, the loop's settling run skips the slave anchors, whose strobe it
never reads, and the acquisition bench judges three launches. The mismatch runs leave out the idle master
cells, the line bench's band decks carry the master path alone, the ripple bench reads two short windows,
and the divider, register and slave reset decks end at the last edge that a figure reads. Every figure stayed within 0.05 ps of the run at 4f11863 except the detector's thresholds, which
the finer bracket moved by up to 0.13 ps towards a bisection to 0.002 ps, and the model's rows at tt,
2.4 GHz, whose anchors had been measured in band 1, which no run enters. The changes and their runs are
recorded in the CPU notes under `doc/failures/`. The machine's speed varies by up to a factor of two. The
`interp` bench, unchanged since da7a781, took 80 to 84 CPU s at d32c07c, 160 to 166 s at 28cebd1 and 118 to
133 s at 4f11863.

## Use

The project needs the `signoff` command (installed on the project's machines), ngspice 45 with OSDI,
Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT` and OpenROAD-flow-scripts with OpenROAD under
`$FLOW_HOME`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed
off. In the CI run at d32c07c every row that it judges was met and its verdict was SIGNOFF PASS, with the
stretch row random_jitter not measured. The project's own open items in `signoff/pending` remain (the run
from reset on transistors, the interpolator's steps across pair boundaries, the falling strobe edge under
mismatch, the random jitter estimate and plan budgets), and signoff does not
judge them.

Set up and run the whole closed loop on transistors at typical (about an hour of CPU on one core), with
its lock-transient plot in `doc/plots/`:

    make

Run the tests and the whole sign-off (this is what CI runs):

    make test

`make bench BENCH=line CORNER=ss_0p665v_110c` runs one bench at one corner, `make flow` the logic through the
flow, `make loop CORNER=...` the loop bench, and `make model-plot CORNER=...` the model bench with its
lock-from-reset plots. Three targets run outside CI and write what the datasheet includes: `make wire-loads`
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

# strobe_dll

strobe_dll is clock IP for the write path of a wide stacked-memory PHY. It is a digital master-slave DLL
that takes the forwarded write clock WCK at 2.4 to 3.2 GHz and places each channel's strobe a quarter
period late (78.1 to 104.2 ps), with no trim. It is designed pre-layout on the ASAP7 predictive FinFET kit
at 0.7 V ±5 % from −40 to 110 °C, in hand-written SPICE with the loop logic in SystemVerilog.

The master path is locked to one WCK period. Its fixed delay is built from three replicas of the slave's
code-0 path in front of its own coarse line, so the master insertion is four times the slave's and the
slave, steered by a quarter of the master code, lands on a quarter period at every corner and band.

```
 wck ─┬─► master: 3 × slave code-0 replica ─► dcell0 + 16 dcell (band) ═A/B═► dcei ─► strobe_buf (20 fF) ─► ckbuf ─► bbpd.fb
      ├─► ckbuf (reference, matched to the fb one) ────────────────────────────────────────────────────────► bbpd.ref
      ├─► div8 ─► uclk (WCK/8), en_m, hold_m, en_s, sel, ld
      └─► slave: dcell0 + 4 dcell (band) ═A/B═► dcei ─► strobe_buf ─► strobe (20 fF)
 bbpd.up ─► logic at uclk ─► master codes ─► master line
                          └─► slave codes ─► code_reg (strobe falling edge, loads while ld) ─► slave line
```

## Results

Every figure is from the schematic (pre-layout, estimated wire loads of 0.15 fF a net). Nothing is drawn
yet. Each row names the bench that made it; the corners are tt (0.70 V, 25 °C), ss (0.665 V, 110 °C) and
ff (0.735 V, −40 °C) at 3.2 GHz.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| closed loop on transistors reaches and holds lock | 1 | 1 | 1 | 1 | `loop` (two-run form) |
| mean quarter-cycle error, in lock, before any trim (ps) | ±5 | −1.52 | −2.46 | +0.09 | `loop`, transistor run |
| supply power of the analog blocks in lock (µW) | ≤ 2000 at tt | 772 | 647 | 1008 | `loop`, transistor run |
| whole loop on transistors from 8 steps off: lock, updates to the lock flag | | 1, 13 | 1, 13 | 1, 13 | `loop_direct` |
| shortest and longest master delay (ps) | ≤ 300, ≥ 430 | 197.7, 627.6 | 282.8, 928.0 | 144.1, 439.4 | `line` |
| least overlap of adjacent bands (ps) | ≥ 20 | 299.6 | 427.9 | 216.3 | `line` |
| slave insertion ins_s (ps) | | 48.0 | 68.0 | 35.6 | `line` |
| insertion error ins_s − ins_m/4 (ps) | | −1.44 | −2.74 | −0.54 | `line` |
| fine step q in band 0 (ps) | | 2.34 | 3.34 | 1.69 | `line` |
| interpolator monotonic | 1 | 1 | 1 | 1 | `interp` |
| interpolator DNL (LSB) | ≤ 0.5 | 0.33 | 0.40 | 0.22 | `interp` |
| interpolator INL (LSB), stretch | ≤ 0.5 | 0.93 | 1.20 | 0.59 | `interp` (missed) |
| strobe delay shift for 14 mV pp of 100 MHz ripple (ps) | ≤ 6 | 1.29 | | | `ripple` |
| detector threshold, tracking (ps) | ±3 | −0.62 | −0.67 | −0.33 | `bbpd` |
| detector threshold, acquisition against tracking (ps) | ≤ 1 | 0.02 | 0.11 | 0.02 | `bbpd` |
| detector resolve time for 1 ps of skew (ps) | ≤ 156 | 30.1 | 40.5 | 23.2 | `bbpd` |
| divider correct at 3.2 GHz and at 4 GHz | 1 | 1, 1 | 1, 1 | 1, 1 | `div8` |
| slave register setup plus hold (ps) | ≤ 15 | 8.0 | 12.0 | 5.0 | `code_reg` |
| strobe running after reset release, worst bad start (WCK cycles) | ≤ 2 | 0.44 | 0.51 | 0.40 | `slave_reset` |
| logic outputs unknown after reset | 0 | 0 | | | `logic` (Icarus) |
| strobe buffer delay into 20 fF (ps) | | 14.4 | | | `strobe_buf` |

The figures come from `make test` (`signoff run signoff/strobe_dll.toml`), except `loop_direct`, which is
`make loop-direct` at each corner, and `strobe_buf`, which is `make bench BENCH=strobe_buf`. Limits without
a number in the specification's list are the project's own rows, taken from the plan's budgets.

The whole transistor loop of `loop_direct` (1558 devices, 20 updates or 51 ns at a 1 ps step) takes 47 to
82 CPU minutes a corner (47 at tt for 18 updates on an idle machine, 69 at tt, 69 at ss and 82 at ff for
20 updates beside other runs), over the 30 minutes a corner that CI allows. CI therefore runs the
`loop` bench in the two-run form of the specification. Its settling run closes the real logic around
bench-side models of the lines, detector and divider, fitted to the `line` bench at that corner, from the
same eight-step phase error. Its transistor run starts every analog block at the lock code with the logic
acting for five updates, and checks that each update lasts eight WCK cycles, that each correction has the
sign the `line` bench predicts and that the code holds. The quarter error and the power come from that
transistor run. The `loop` bench takes 17 to 20 CPU minutes a corner, most of it the transistor run.

`doc/plots/` holds the lock transient of the whole transistor loop at tt (`loop_direct`, drawn by
`make plots`) and the interpolator's transfer on real coarse-line taps at tt (`interp`, drawn by
`make interp-plot`).

Open rows and parts not built yet are listed in `signoff/pending`, which CI prints. The datasheet
(`doc/datasheet.rst`) describes the blocks and their ports.

## Use

The project needs the `signoff` command (installed on the project's machines), ngspice 45 with OSDI,
Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a
run whose last line reads SIGNOFF PASS is signed off. While open items remain, its verdict is
SIGNOFF OPEN.

Set up and run the closed loop at typical (about an hour of CPU on one core), with its lock-transient plot
in `doc/plots/`:

    make

Run the tests and the whole sign-off (this is what CI runs):

    make test

`make bench BENCH=line CORNER=ss_0p665v_110c` runs one bench at one corner, and `make behavioural` runs
the loop with bench-side models of every analog block around the real logic, in a few seconds.

Python packages come from PyPI (numpy, pytest, matplotlib) into `build/venv`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the parents `master_line`, `slave_line` and `dll_analog` |
| `rtl/` | the loop logic (`dll_ctrl`, `dll_code_map`) and the cosimulation wrapper `dll_cosim` |
| `strobe_dll/` | bench scripts and the measurement code they share |
| `benches/` | plain decks, the logic's reset test and the bench-side behavioural models |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement code, the logic testbench and test inputs |
| `doc/` | datasheet, design review, design failures and plots |

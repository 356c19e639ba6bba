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

RESULTS_TABLE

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

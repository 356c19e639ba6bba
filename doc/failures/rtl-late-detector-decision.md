# rtl: the detector decision arrives too late for the tracking arithmetic

The detector's retiming flop changes up 42 ps after the WCK fall of cycle 6 in tracking, about 0.4 ns
before the next uclk edge at 3.2 GHz. In `dll_ctrl` of commit bd0b727 up chose the step (+1 or −1) of M,
which fed the history sum `step_error` (an 11-bit adder), the slave's hysteresis comparisons, the settled
error and the lock test, and from there the flags. At synthesis with the slow library (1_synth.odb, ideal
clock, input delay 2073 ps and 82 ps of setup uncertainty) the path from up to `armed` took 1599 ps against
334 ps, a slack of −1265 ps. After the flow's repair in the first run it still stood at −944.6 ps.
No sizing or buffering closes that.

## Fix

The next state is built twice in a generate loop (`branch[0]` with up = 0, `branch[1]` with up = 1), from
the same body as before, and up selects one packed next-state value in front of the registers. The logic
that does not read up is shared. The body, the registers and the ports did not change otherwise.

- Yosys proved the new RTL equivalent to that of bd0b727 (both read with read_slang, flattened,
  `equiv_make`, `equiv_simple -seq 5`, `equiv_induct -seq 5`): 539 equivalence cells proven, none unproven.
- `tests/rtl/tb_dll_ctrl.sv` and the reset test pass, and the logic bench at tt gave 1594 checks and 0
  failures.
- The planted loss-of-lock fault was moved to the new indentation of its line, and with it applied the logic
  bench failed 8 checks, as before.

In the run at a665718 the worst path from up has 84.0 ps of slack on the final database at the slow library.

## Cost

The synthesised logic grew from 1290 cells (163.5 µm²) to 1723 cells (208.4 µm²). With the tie cells,
port buffers and clock tree of the flow the routed logic has 1941 cells, over the plan's 1500. The original
RTL alone would have passed the budget at synthesis but not after the flow, whose ties, port buffers and
clock tree alone add 260 cells.

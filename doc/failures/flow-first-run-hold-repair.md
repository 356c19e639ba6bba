# flow: the first run stopped in hold repair with its buffer budget spent

The first run of the stock flow on `dll_ctrl` (RTL of commit bd0b727) stopped in the repair after the clock
tree with RSZ-0060 (max buffer count reached). It had inserted 355 hold buffers in five minutes, and the
worst hold slack had only moved from −231.8 ps to −182.6 ps, at `stby_meta`. 270 endpoints missed hold. The
setup repair before it had also left −944.6 ps at `armed`, which the note on the late detector decision
covers.

## Cause

That SDC took the whole delay of uclk behind WCK in `div8` (82 ps at ss) as clock uncertainty for setup and
hold alike, and gave every input but up a minimum input delay of 0 counted from the uclk port. Each input
hold check then asked for the tree's insertion (about 100 ps) plus 82 ps of buffering. The `div8` delay is
the same at both ends of every hold check, because launch and capture come from one uclk edge, so the
uncertainty there stood for nothing.

## Fix

- uclk leaves `div8` 46 to 82 ps after its WCK edge (div8 bench at ff and ss, commit bd0b727, schematic).
  Budgets that count from WCK are moved by 46 ps, the 36 ps spread is setup uncertainty, and hold checks
  get none.
- The register port and rdata count from the mean clock arrival at the registers (signoff's
  `at_mean_arrival`), because the PHY's flops that drive and take them sit on their own uclk tree.
- stby is asynchronous and reaches only the synchroniser. It keeps a 500 ps bound to that flop with
  `set_max_delay -ignore_clock_latency` and has no hold check.
- rst_n gets the time from its release at a WCK fall to the WCK rise that starts uclk.

With these the run at a665718 met hold with 17.4 ps at the fast library (datasheet, Logic implementation).

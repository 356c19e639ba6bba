# Noise bench: kicked nodes and kicks against the CPU budget

The bench must take at most 2 CPU minutes a corner. A slave-line transient costs about 1.8 CPU s a WCK
cycle at a 3 ps step ceiling, and every run of the bench lasts 13 cycles: one to settle, one with a single
kick for the check on what a kick leaves on the next edge, ten with kicks, and half a cycle to the last
edge. The kick-free run and one run a kicked node come to about 22 s each, and the short probe run and the
noise decks add about 10 s.

These choices fit the budget:

- Each cycle carries two kicks, one in the window ahead of each strobe edge, so 20 kicks a node take ten
  cycles instead of twenty. A kick leaves at most 0.5 % of the node's largest shift on the next edge at tt,
  and the bench fails above 25 %.
- Each node's kicks are placed in its own windows, from a little before its transition to a little after it
  passes vdd/2. In a run with wider windows, kicks on the turn node at tt 10 ps or more after its
  steepest point moved the edge by 0.1 % of the peak Gamma or less.
- Three nodes are kicked: the turn node of the tap whose interpolator input carries the larger weight,
  that input at the interpolator (ret_a0 or ret_b0) and the interpolator output y. In a four-node run at
  tt these gave 0.027 to 0.044 ps each, and the turn node of the light tap gave 0.0035 ps.

| kicked nodes | CPU at tt | estimate at tt |
|---|---|---|
| four (both tap turn nodes, ret_a0, y) | 143 s | 0.060 ps |
| three (as the bench) | 77 s | 0.059 ps |

## What the estimate leaves out

The nodes ahead of the tap's turn node (the forward path from WCK through the entry gate and the forward
nands), the return nodes between the tap and the interpolator input (for example ret_a2 and ret_a1 at tt),
the interpolator's tails and the strobe buffer output are not kicked. A device counts only if its channel
ends on a kicked node or on a stack node next to one, so their noise is missing. These stages are gates of
the same kind as the kicked ones, which gave 0.03 to 0.04 ps each, so the jitter of the whole path is
larger than the estimate by a factor that the bench does not measure.

## Gamma's accuracy

On the turn node of cell 2 at tt, 25 aC and 50 aC kicks gave a peak Gamma of 4249 and 4339 s/C on the
falling edge and a node jitter of 0.0300 and 0.0303 ps.

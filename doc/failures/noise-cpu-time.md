# Noise bench: kicked nodes and kicks against the CPU budget

The bench must take at most 2 CPU minutes a corner. A slave-line transient costs about 1.8 to 2.2 CPU s a
WCK cycle at the bench's 2.5 ps step ceiling, and each of the bench's long runs (the kick-free run and one
run a kicked node) lasts about 12.5 cycles: one to settle, one with a single kick for the check on what a
kick leaves on the next edge, ten with kicks, and half a cycle to the last edge. The probe run, the noise
decks and the bench's own Python add about 15 s.

These choices fit the budget:

- Each cycle carries two kicks, one in the window ahead of each strobe edge, so 20 kicks a node take ten
  cycles instead of twenty. A kick leaves at most 0.5 % of the node's largest shift on the next edge at
  any corner, and the bench fails above 25 %.
- Each node's kicks are placed in its own windows, from a little before its transition to a little after it
  passes vdd/2. In a run with wider windows, kicks on the turn node at tt 10 ps or more after its
  steepest point moved the edge by 0.1 % of the peak Gamma or less.
- Three nodes are kicked: the turn node of the tap whose interpolator input carries the larger weight,
  that input at the interpolator (ret_a0 or ret_b0) and the interpolator output y. In a four-node run at
  tt these gave 0.027 to 0.044 ps each, and the turn node of the light tap gave 0.0035 ps.
- The noise decks run ten devices each. Every .noise run solves the whole deck, so 60 devices a deck cost
  0.63 CPU s against 0.17 s for the same 60 in decks of 15.

| run | step ceiling | CPU at tt | CPU at ss | CPU at ff |
|---|---|---|---|---|
| four nodes (both tap turn nodes, ret_a0, y) | 3 ps | 143 s | | |
| three nodes | 3 ps | 77 s, 91 s | 97 s | stopped |
| three nodes (the bench) | 2.5 ps | 108 s | 111 s | 92 s |

The margin to 120 s is small at tt and ss, and the CPU of the same run moved by 18 % with the load on the
machine.

## What the estimate leaves out

The nodes ahead of the tap's turn node (the forward path from WCK through the entry gate and the forward
nands), the return nodes between the tap and the interpolator input (for example ret_a2 and ret_a1 at tt,
ret_a4 to ret_a1 at ff), the interpolator's tails and the strobe buffer output are not kicked. A device
counts only if its channel ends on a kicked node or on a stack node next to one, so their noise is
missing. A run by hand at tt with four more kicked nodes (ret_a1, ret_a2, the forward output out1 of cell
1 and the strobe) gave 0.118 ps on the worse edge against the bench's 0.058 ps, and took 266 CPU s. Its
largest sources were spread over every kicked stage (0.03 to 0.06 ps each), and the forward path ahead of
out1 was still left out, so the jitter of the whole path is more than twice the bench's estimate.

## Gamma's accuracy

On the turn node of cell 2 at tt, 25 aC and 50 aC kicks gave a peak Gamma of 4249 and 4339 s/C on the
falling edge and a node jitter of 0.0300 and 0.0303 ps (3 ps step ceiling, one node), so the kicks are
linear. The breakpoints of the other nodes' kick sources still move Gamma: the same node's peak came out at
4225 and 4524 s/C (rise, fall) in the bench and at 3819 and 4489 s/C in the seven-node run.

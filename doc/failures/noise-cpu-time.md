# Noise bench: kicked nodes and CPU time

The noise bench estimates the strobe's added random jitter from the whole active slave path at each
corner's lock code. Every node that carries the edge is kicked, and a device counts when its channel ends
on a kicked node or on a stack node next to one. The figure is an estimate: Gamma comes from 10 kicks a
node ahead of each edge, and the noise of each device from .noise at its biases in a kick-free run.

## Kicked nodes

`strobe_dll.noise.path_nodes` derives the list from the code's steering bits (`codes.steering`) and the
nets of `cells/slave_line.sp`. In the order the edge meets them, the list holds:

- the entry gate of cell 0 (`xcell0.x` and `xcell0.in`),
- the forward outputs `out0` up to the cell ahead of the farthest tap,
- the turn node `t` of each tap,
- the return chain of each tap, from the tap's `ret_a` or `ret_b` node down to the interpolator input,
- both tails (`ntail`, `ptail`) of each kicked tap's interpolator input,
- the interpolator output `y` and the strobe.

A tap whose input carries one unit of eight is left out, with its turn node, return chain and tails. The
stack nodes (`ex`, `gx`, `fx`, `tx`, `rx`, `px`, the legs' `na` to `pb`, the keeper's `cp` to `cm2` and
the retention stack's `e1` to `e4`) take the Gamma of their ends and are never kicked.

| corner | slave code | tap weights (a, b) | nodes | list |
|---|---|---|---|---|
| tt_0p70v_25c | 15 | 7, 1 | 12 | x, in, out0, out1, xcell2.t, ret_a2, ret_a1, ret_a0, ntail_a, ptail_a, y, strobe |
| ss_0p665v_110c | 2 | 6, 2 | 14 | x, in, out0, xcell0.t, xcell1.t, ret_a0, ret_b1, ret_b0, ntail_a, ptail_a, ntail_b, ptail_b, y, strobe |
| ff_0p735v_m40c | 29 | 5, 3 | 23 | x, in, out0 to out3, xcell3.t, xcell4.t, ret_b3 to ret_b0, ret_a4 to ret_a0, ntail_b, ptail_b, ntail_a, ptail_a, y, strobe |

Each node's kicks are placed in its own windows, from a little before its transition to a little after it
passes vdd/2. A tail moves by a few millivolts and only while the legs carry current, so the tails take
the windows of `y`. The charges are 25 aC on the entry, forward and turn nodes, 40 aC on the return
nodes, 60 aC on `y` and the tails and 100 aC on the strobe, which carries 20 fF.

## Nodes left out by measurement

A run at tt that kicked 19 nodes (the list above, the light tap's turn node `xcell1.t`, its returns
`ret_b1` and `ret_b0`, all four tails, `yb` and `rb`) gave 0.100 ps on the rising edge, the worse one,
and took 787 CPU s. In that run the tails still had their own windows. Removing one node's kicks from the
estimate moved the rising edge's variance as follows.

| node | share of the variance |
|---|---|
| xcell1.t (light tap) | 0.28 % |
| ret_b1 (light tap) | 0.02 % |
| ret_b0 (light tap) | 0.09 % |
| yb | 0.10 % |
| rb | 0.00 % |

These nodes are not kicked. The shares were taken on the worse edge only, but each node's peak Gamma on
the falling edge was within a factor of 1.4 of its rising edge's, or below 40 s/C, and at most 544 s/C
against 1380 to 6900 s/C on the other path nodes. A share can be negative, because a kicked node
replaces the zero Gamma that its devices' far ends had before.

The light input's tails had their own windows in that run, and `ntail_b` reached 1344 s/C on the falling
edge, so a second run at tt kicked them in the windows of `y` along with the bench's other nodes. It gave
0.0954 ps and took 359 CPU s. The tails moved the variance as follows, so they are not kicked either.

| node | rising edge | falling edge |
|---|---|---|
| ntail_b | -0.05 % | -0.91 % |
| ptail_b | -0.42 % | -0.04 % |

The tails of a kicked tap's input do matter. In the bench at tt, `ntail_a` moved the falling edge's
variance by -5.1 % and `ptail_a` the rising edge's by -2.0 %.

## Results

| corner | rj_rms | rise | fall | thermal (worse edge) | flicker (worse edge) | CPU |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.096 ps | 0.096 ps | 0.094 ps | 0.096 ps | 0.0031 ps | 297 s |
| ss_0p665v_110c | 0.105 ps | 0.100 ps | 0.105 ps | 0.105 ps | 0.0033 ps | 314 s |
| ff_0p735v_m40c | 0.072 ps | 0.070 ps | 0.072 ps | 0.072 ps | 0.0027 ps | 608 s |

The largest single sources are the pmos of cell 0's and cell 1's forward nands at tt (0.040 and 0.039 ps
on their worse edge), the strobe buffer's nmos and pmos at ss (0.045 and 0.043 ps) and the forward nands'
pmos of cells 0 to 2 at ff (0.026 ps each).

Each node's share and Gamma are written to `noise_nodes.csv` in the run's folder, and each source's part
to `noise_sources.csv`.

The sources are spread over the whole path. The share of each stage in the worse edge's variance (rising
at tt, falling at ss and ff):

| stage | tt | ss | ff |
|---|---|---|---|
| entry gate of cell 0 | 26.7 % | 34.9 % | 17.8 % |
| forward nands and band loads | 35.3 % | 5.9 % | 53.2 % |
| turn nands | 7.4 % | 10.6 % | 4.2 % |
| returns | 16.8 % | 7.4 % | 13.8 % |
| interpolator | 5.5 % | 17.6 % | 4.9 % |
| strobe buffer | 8.2 % | 23.6 % | 6.1 % |

At ss the lock code is 2, so the edge passes one forward nand and the strobe buffer weighs more. At ff
(code 29) it passes four.

At ff the light tap carries three units of eight. Its turn node and its four return nodes each moved an
edge's variance by 0.4 to 1.0 %, and 4 % together, so they stay in the list.

## CPU time

The plan's budget of 2 CPU minutes a corner is not met. The transients dominate, and each node costs a
kicked run and a kick-free run of 11.5 WCK cycles, so the CPU grows with the node count.

| corner | nodes | transients | noise decks | Python | total |
|---|---|---|---|---|---|
| tt_0p70v_25c | 12 | 278 s (25 runs) | 13 s (375 decks) | 7 s | 297 s |
| ss_0p665v_110c | 14 | 288 s (29 runs) | 19 s (694 decks) | 8 s | 314 s |
| ff_0p735v_m40c | 23 | 550 s (47 runs) | 39 s (1250 decks) | 19 s | 608 s |

The CPU time moves with the load on the machine. The tt and ss runs had the machine nearly to
themselves, and the ff run shared it with other transistor runs (load about 2.5). Under similar load, an
earlier tt run of the same nodes took 442 s and an earlier ff run 580 s, with the same figures. An
earlier ss run with the same nodes took 470 s under load. Its rising edge came out low, because the strobe's window for that edge had fallen on the tail of
its previous edge, and the bench now starts that search with the window of `y`.

Every PWL corner of a kick source is a breakpoint, and the solver cuts its step after each one. The
kick-free run of the earlier bench (12.5 cycles at tt) took 12 CPU s without kick sources, 27 s with the
zero-charge sources of three nodes and 54 s with those of 14 nodes. The bench therefore gives every node
a kick-free run of its own that carries only that node's zero-charge source. Both runs of a node still
share one set of breakpoints, which is what the solver's step pattern requires
(noise-solver-step-pattern.md). Under the same load, a node's two runs took about 35 CPU s at tt,
against about 58 s a node for 14 nodes with one shared kick-free run.

The single kick that shows what a rising-edge kick leaves on the falling edge is placed on `y` alone,
which saves one cycle in every other run. Every node still shows what its last falling-edge kick leaves
on the next rising edge, and the bench fails above 25 %. The largest at tt was 1.1 % (`ntail_a`).

The bench runs two ngspice processes at a time, so a corner takes about half its CPU time on the clock.
The bench's time limit is 20 minutes.

## Cut measured and not taken

The earlier bench kicked three nodes a corner: the heavier tap's turn node, that input at the
interpolator and `y`.

| corner | rj_rms | CPU |
|---|---|---|
| tt_0p70v_25c | 0.058 ps | 108 s |
| ss_0p665v_110c | 0.109 ps | 111 s |
| ff_0p735v_m40c | 0.043 ps | 92 s |

It met the budget but left out the entry gate, the forward path, most of the return chain and the strobe
buffer. In the present run at tt, leaving out the kicks on any one of its three nodes lowers the rising
edge's variance by 2 to 8 %, and leaving out one of the entry and forward nodes it did not kick lowers it
by up to 21 %. The whole path gives 1.65 times its figure at tt and 1.68 times at ff, so it was not
taken.

Its grid weights added a sample's width once for every window that held it, so where the windows of
several nodes overlapped, the same time counted two or three times. The bench now merges the windows
first. How much that raised the earlier figures was not measured. At ss the windows of the three nodes
overlap over most of their length, and the earlier 0.109 ps there lies above the present 0.105 ps from 14
nodes. The overlap is the likely cause, but no run has checked it. The seven-node run by hand (0.118 ps at
tt) had the same fault.

## Gamma's accuracy

The bench at tt was run again with twice the charge on every node. The jitter came out at 0.0954 and 0.0939 ps (rise, fall) against 0.0956
and 0.0939 ps, every node's peak Gamma within 4 % and every node's share within 0.4 points, so the kicks
are linear at the bench's charges.

On the turn node of cell 2 at tt, 25 aC and 50 aC kicks gave a peak Gamma of 4249 and 4339 s/C on the
falling edge and a node jitter of 0.0300 and 0.0303 ps (3 ps step ceiling, one node), so the kicks are
linear. With a kick-free run for each node, the same node's peak came out at 4255 and 4698 s/C (rise,
fall) at tt, against 4225 and 4524 s/C in the three-node bench.

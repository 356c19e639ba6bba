# Noise bench: kicked nodes and CPU time

The noise bench estimates the strobe's added random jitter from the whole active slave path at each
corner's lock code. Every node that carries the edge is kicked, and a device counts when its channel ends
on a kicked node or on a stack node next to one. The figure is an estimate: Gamma comes from 5 kicks a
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
| ff_0p735v_m40c | 28 | 4, 4 | 23 | x, in, out0 to out3, xcell3.t, xcell4.t, ret_b3 to ret_b0, ret_a4 to ret_a0, ntail_b, ptail_b, ntail_a, ptail_a, y, strobe |

Each node's kicks are placed in its own windows, from a little before its transition to a little after it
passes vdd/2. A tail moves by a few millivolts and only while the legs carry current, so the tails take
the windows of `y`. The charges are 25 aC on the entry, forward and turn nodes, 40 aC on the return
nodes, 60 aC on `y` and the tails and 100 aC on the strobe, which carries 20 fF.

## Nodes left out by measurement

The runs in this section kicked every node 10 times ahead of each edge, in a kicked run and a kick-free
run of its own. A run at tt that kicked 19 nodes (the list above, the light tap's turn node `xcell1.t`, its returns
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

The figures are from the bench at 1b74dac (schematic, 3.2 GHz), run by hand one corner at a time, against
the bench at deec7b5, which kicked each node alone 10 times an edge. At ff the earlier bench held code 29
and the present one holds 28 (noise-ripple-stale-lock-code.md).

| corner | code | rj_rms | rise | fall | flicker (worse edge) | earlier rj_rms | change |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 15 | 0.0972 ps | 0.0972 ps | 0.0960 ps | 0.0031 ps | 0.0956 ps | +1.6 % |
| ss_0p665v_110c | 2 | 0.1043 ps | 0.1011 ps | 0.1043 ps | 0.0033 ps | 0.1046 ps | -0.3 % |
| ff_0p735v_m40c | 28 | 0.0691 ps | 0.0683 ps | 0.0691 ps | 0.0025 ps | 0.0721 ps (code 29) | -4.2 % |

To part the method from the code, the present bench was also run at ff at code 29, by hand with the
lock-code check left out. It gave 0.0713 ps (rising 0.0701 ps, falling 0.0713 ps), -1.1 % against the
earlier bench at the same code, with 309 CPU s in its transients. The rest of the -4.2 % at ff comes from
the move to code 28.

The largest single sources are the pmos of cell 0's and cell 1's forward nands at tt (0.039 and 0.035 ps
on their worse edge), the strobe buffer's nmos and pmos at ss (0.045 and 0.042 ps) and the forward nands'
pmos of cells 1, 2 and 0 at ff (0.026, 0.025 and 0.024 ps).

Each node's share and Gamma are written to `noise_nodes.csv` in the run's folder, and each source's part
to `noise_sources.csv`.

The sources are spread over the whole path. The share of each stage in the worse edge's variance (rising
at tt, falling at ss and ff), from the bench at deec7b5 (ff at code 29):

| stage | tt | ss | ff |
|---|---|---|---|
| entry gate of cell 0 | 26.7 % | 34.9 % | 17.8 % |
| forward nands and band loads | 35.3 % | 5.9 % | 53.2 % |
| turn nands | 7.4 % | 10.6 % | 4.2 % |
| returns | 16.8 % | 7.4 % | 13.8 % |
| interpolator | 5.5 % | 17.6 % | 4.9 % |
| strobe buffer | 8.2 % | 23.6 % | 6.1 % |

At 1b74dac the shares are 30.4, 32.8, 6.9, 15.4, 6.0 and 8.5 % at tt and 19.8, 52.6, 4.1, 13.0, 4.8 and
5.7 % at ff (code 28). At ss the lock code is 2, so the edge passes one forward nand and the strobe
buffer weighs more. At ff (code 28) it passes four.

At ff (code 29) the light tap carried three units of eight. Its turn node and its four return nodes each
moved an edge's variance by 0.4 to 1.0 %, and 4 % together, so they stay in the list. At code 28 both taps
carry four units.

## CPU time

The cost is the transient time, about 1 CPU s a WCK cycle on a quiet machine and 1.4 to 1.6 s at the load
of these runs (load average 10 to 15 on 8 cores). A cycle of a kick-free run without kick sources takes
about 138 time steps at the 2.5 ps step ceiling, most of them at the ceiling. Each kick adds about 11
steps, because the solver cuts its step after every PWL corner, so a cycle with two kicks takes about 160.

The earlier bench gave every node a kicked run and a kick-free run of 11.5 cycles each: the first WCK edge
at 50 ps, one settling cycle, one cycle for the lone kick on `y`, 10 kicked cycles and half a cycle to the
last edge. At tt that is 24 runs and about 276 cycles, of which 240 carry kicks. Sharing one lead-in
between all nodes saves only the 36 others, about 13 %.

The bench now kicks every node in one run, node after node in consecutive cycles, and one kick-free run
carries the same kick sources at zero charge. Every node has 5 kicks an edge instead of 10. A run is the
settling cycle, one cycle a kick (N nodes times 5), the lone kick's cycle and the last edge, so 62, 72 and
117 cycles at tt, ss and ff. The probe run (2.2 cycles, every bias) and the lock-code check (three runs of
2.2 cycles) come before it.

| corner | nodes | cycles | transients | noise decks | total, 1b74dac | total, deec7b5 |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 12 | 133 | 198 s | 5.6 s (192 decks) | 221 s | 404 s |
| ss_0p665v_110c | 14 | 153 | 204 s | 9.3 s (351 decks) | 232 s | 481 s |
| ff_0p735v_m40c | 23 | 243 | 336 s | 15.4 s (599 decks) | 378 s | 754 s |

Both columns were run by hand on a shared machine at about the same load, one ngspice process at a time
for the earlier bench and two for the kicked and kick-free runs of the present one. The earlier bench took
297, 314 and 608 CPU s on a quieter machine. A later run of the present bench at tt (5182005, the same
figures) took 184 CPU s at a load of about 10. Scaled by the same ratio, the present bench would take
about 160, 150 and 300 CPU s there. The lock-code check and the probe run cost about 12 CPU s a corner at
this load.

The plan's budget of 2 CPU minutes a corner is therefore still not met, and cannot be with the present
method. Each strobe edge gives one shift, so a node needs one cycle for every kick pair, and every kicked
cycle needs a kick-free cycle with the same history (below). The bench needs about 2 × 5 × N cycles, 120
at tt and 230 at ff, whatever the order of the kicks.

The single kick that shows what a rising-edge kick leaves on the falling edge is still placed on `y`, and
the last node shows what its last falling kick leaves on the next rising edge. The bench fails above 25 %.
In the staggered run the next edge after a node's kicks carries the next node's first kick, so the other
nodes' lingering is no longer measured in the bench. In the earlier bench, where every node had its own
run, the largest at tt was 1.1 % (`ntail_a`), so a node's kicks leave at most about 1 % of their shift on
the next node's first sample. The present bench read 0.1 % on `y` and 0.0 % on the strobe at tt, 0.3 %
and 0.0 % at ss, and 0.4 % and 0.0 % at ff.

The bench runs two ngspice processes at a time, so a corner takes about half its CPU time on the clock.
The bench's time limit is 20 minutes.

## Cuts measured and not taken

### Fewer kicks

From the kicked and kick-free runs of the earlier bench at tt (deec7b5, 10 kicks an edge), the estimate was
taken again on subsets of the kicks. Every subset gave the worse (rising) edge within 3 % of 0.0956 ps.

| kicks an edge | which | rise | fall |
|---|---|---|---|
| 10 | all | 0.0956 ps | 0.0939 ps |
| 6 | 1, 3, 5, 6, 8, 10 | 0.0951 ps | 0.0936 ps |
| 5 | odd | 0.0974 ps | 0.0948 ps |
| 5 | even | 0.0952 ps | 0.0933 ps |
| 4 | 1, 4, 6, 9 | 0.0944 ps | 0.0946 ps |
| 4 | 2, 5, 7, 10 | 0.0921 ps | 0.0929 ps |
| 3 | 2, 6, 9 | 0.0962 ps | 0.0985 ps |

The bench takes 5, the fewest kick times across a node's transition that the design review's fix for the
noise estimate (F4) allows. Four would save a further 24 cycles at tt and 46 at ff, and three 48 and 92,
but they are not taken, because they fall below that count.

### Kick-free cycles inside the kicked run

A kick-free cycle is only needed for its breakpoints. If an edge's step pattern followed only the
breakpoints of its own cycle, nodes could share kick times, and a few kick-free cycles inside the kicked
run could stand for the whole kick-free run. A kick-free run at tt was made with the cycles of the
present bench's kick-free run in a shuffled order. Its edges differed from the same cycles' edges in the
ordered run by 0.026 ps rms and up to 0.11 ps (rising) and 0.17 ps (falling), as large as a kick's shift.
The step pattern carries the run's history, so every kicked cycle needs a kick-free cycle after the same
history, and this cut is not taken.

### Three nodes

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

Three nodes were kicked alone at tt, each in a kicked run and a kick-free run of its own, at the same kick
times as in the staggered run (1b74dac). The entry node `xcell0.x` and the strobe, the first and the last
node of the staggered run, gave the same Gamma at every kick to 0.1 % of the peak. `ret_a1`, in the middle,
agreed at three of its five kicks on each edge. At the other two the staggered run read 2705 and -5 s/C
(rising) against 2538 and 2481 s/C alone, and -6853 and 1 s/C (falling) against -3361 and -3614 s/C, and
its last falling kick read -2826 against -1448 s/C. That is a numerical fault of about 0.1 ps in one kicked
cycle, where the kicked and kick-free runs took different time steps. The kick-free run's own edges move by
0.05 ps rms from cycle to cycle with the breakpoints, and the earlier bench's Gamma shows smaller faults of
the same kind (`out0` on the rising edge reads 4921, 4204 and 5334 s/C at three kicks in a row). The
estimate at tt moved by +1.6 % against the earlier bench.

The bench at tt was run again with twice the charge on every node. The jitter came out at 0.0954 and 0.0939 ps (rise, fall) against 0.0956
and 0.0939 ps, every node's peak Gamma within 4 % and every node's share within 0.4 points, so the kicks
are linear at the bench's charges.

On the turn node of cell 2 at tt, 25 aC and 50 aC kicks gave a peak Gamma of 4249 and 4339 s/C on the
falling edge and a node jitter of 0.0300 and 0.0303 ps (3 ps step ceiling, one node), so the kicks are
linear. With a kick-free run for each node, the same node's peak came out at 4255 and 4698 s/C (rise,
fall) at tt, against 4225 and 4524 s/C in the three-node bench.

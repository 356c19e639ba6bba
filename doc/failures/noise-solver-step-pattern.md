# Noise bench: the solver's step pattern swamped the kicks

The first form of the noise bench compared each kicked run with a short kick-free run of three cycles and
took the reference edge of every later cycle as a whole number of periods on. The short run repeated its
edges from cycle to cycle to 0.001 ps, so the deck looked periodic enough.

The kicked sensitivities did not scale with the kick charge. On the turn node of cell 2 at tt (slave code
15), a kick of 25, 50 and 100 aC gave peak Gamma of 1.43e4, 0.82e4 and 0.60e4 s/C on the falling edge,
and samples on either side of the peak changed sign from one kick to the next. A kick's breakpoints change
the time steps of the rest of the edge, and with a 3 ps step ceiling that alone moved a strobe edge by up to
0.2 ps, against 0.1 to 0.3 ps from the kick itself. The same deck with every kick set to zero charge showed
the same spread from cycle to cycle. The estimate of that first form (0.26 ps at tt on six nodes, 0.40 ps
on four) is therefore void.

The bench now runs one kick-free run of full length, and it and every kicked run carry the kick sources of
all nodes, at zero charge except on the kicked node. All runs share one set of breakpoints, and each edge
is compared with the same edge of the kick-free run. On the same node the peak Gamma came out at 4249 and
4339 s/C for 25 and 50 aC, and the node's jitter at 0.0300 and 0.0303 ps, so Gamma is now linear in the
charge to about 2 %. The known-answer test (an RC node) was not affected, because a linear deck at a 0.5 ps
step ceiling has no such spread, so it could not have caught this.

The bench now kicks every node in one run, one node a cycle, against one kick-free run with the same
breakpoints. The step pattern also carries the run's history. A kick-free run at tt with the same cycles in
a shuffled order moved the strobe edges by 0.026 ps rms and up to 0.17 ps against the ordered run, so a
kicked cycle is only ever compared with the same cycle of a run with the same breakpoints from the start
(noise-cpu-time.md).

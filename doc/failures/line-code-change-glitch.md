# Code change on an idle line reaches the output

The first line bench changed every control bit from code 0 to code 128 between two launched WCK edges.
At ss the master output showed a pulse some 330 ps after the change, and the bench took it for the code
128 edge, giving Dm = 41.6 ps for band 0. Turning on the enables of cells 1 to 15 sends a transition down
the forward chain, which turns at the new turn cells and returns like a launched edge.

The bench now applies the enables of code 128 from the start, so only the turn and weight bits change
between the launches, and the return chains settle within about one return delay per cell. The second
edge is searched for only from one code-0 delay after its launch, and a window with other than exactly one
output edge fails the bench.

Because the enables are on from the start, the forward chain also carries the first pulse past cell 1,
and once the turn bits change it comes out through the code-128 path one code-128 delay after its launch.
With the second launch two periods after the first, that pulse fell inside the second window at ss in band
3 (rises at 1032 ps and 1658 ps) and the bench stopped. The second launch is now three periods after the
first, which keeps the pulse ahead of the window at every corner.

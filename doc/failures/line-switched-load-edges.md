# Band loads are larger on rising edges

In bands 2 and 3 the even and odd coarse steps differ by 2.3 to 2.8 ps at tt (five-cell scratch line
with the real interpolator and 1.9 fF behind the b1 switch, since raised to 2.2 fF). The nmos switch passes a rising `out` edge
with its full load only until the load node nears vdd minus a threshold, and a falling edge sees the
load only once `out` has fallen below that level, so the switched load is larger on one edge than on the
other. The same effect holds the band 3 factor at 1.44 rather than 1.5.

A transmission gate per band bit now makes the load equal on both edges, at the cost of an inverter and a
pmos for each bit (six more devices a cell). The note on band factor spread gives the figures.

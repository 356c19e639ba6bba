# Bridge delay in the behavioural quarter error

The behavioural loop locked at tt, but its quarter error read +9.5 ps where the model's delays give
−0.5 ps. The strobe crosses two bridges and the cosimulation's output delay (1 ps in, 1 ps out, half of a
15 ps ramp) that the analog WCK source does not.

The behavioural top now sends its own copy of WCK out through the same bridges, and the quarter error is
taken against that copy. The transistor loop has no such bridge in its clock or strobe path.

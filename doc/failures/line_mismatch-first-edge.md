# The first edge after power-up is short

The first version of the mismatch bench launched a single WCK edge 100 ps after the supply ramp, as the
line bench does. That edge came out early. At tt (schematic, runs of the bench deck by hand) the master
at code 128 gave 493.6 ps against 497.1 ps with a 400 ps lead, and the slave at code 0 gave 48.0 ps
against 49.4 ps. The deck starts with uic and every node at 0 V, and the lines had not settled 100 ps
after the ramp. At code 128 the settling also put a pulse on fb at 199 ps, inside the window of the
launched edge, and the run failed on it. With every WCK edge entering both lines, as in tracking, the
first edge was 2.4 ps short at the master (code 49) and 1.2 ps short at the slave (code 12). The second
edge was within 0.03 ps of the fourth at tt and within 0.01 ps at ss (code 9).

The nominal runs that choose the lock code now keep the entry gates closed for one period before the
measured edge. The settled master delay at code 0 in band 0 at tt is 201.5 ps (fb less ref), where the
first edge gave 198.1 ps, and the lock code from the settled figures is 48, one below the code that the
line bench's figures give.

The seed runs start WCK high, so the measured rising edge follows a falling edge by half a period as in
tracking. On the repaired lines it agreed with the second edge of a train within 0.02 ps (Dm) and
0.03 ps (Ds) at tt and ff, and within 0.18 ps (Dm) and 0.01 ps (Ds) at ss, which moves the quarter error
by at most 0.05 ps.

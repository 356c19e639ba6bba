# Replica stages were slow because of their input edge, not their load

The insertion error ins_s - ins_m/4 was -1.44 ps at tt, -2.74 ps at ss and -0.54 ps at ff. Each replica's
output carries 20 fF and the next entry gate, while the strobe carries 20 fF and the code register's clock
pin. The entry_cap bench puts the entry gate at 0.78 fF and the clock pin at 0.70 fF at ss (0.88 and
0.79 fF at tt), so the load explains less than 0.1 ps a stage.

The line bench deck at code 0, with each replica's output probed, gave 68.3 ps for the first replica at ss,
which sees WCK, against 68.3 ps for the slave. The second and third replicas and the line's own code-0
path took 71.5 to 71.9 ps. At ff the later stages were 0.4 to 0.7 ps slower than the first. Those stages
are driven by a strobe buffer edge into 20 fF, which is slower than WCK's 18 ps edge through 200 ohm, and
the entry gate is slower on the slower edge.

Anything added to the slave's path would have raised ins_s, which is at its budget at ss. Instead each
replica's load is lowered to 17.5 fF, so the replica buffer is quicker and its edge sharper, which makes up
for the slower entry. The insertion error is then -0.25 ps at ss, +0.06 ps at tt and +0.32 ps at ff, and
the project row insertion_match holds it within 1.0 ps. The match depends on WCK reaching the slave's entry
gate with an edge like the bench's (18 ps through 200 ohm). A slower WCK edge slows the slave and the
first replica alone.

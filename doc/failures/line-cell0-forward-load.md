# A lighter forward load in cell 0 slowed the code-0 path

With the forward load of cell 0 lowered from 2.65 fF to 0.65 fF, the slave's insertion grew from 67.94 ps
to 68.34 ps at ss (line bench deck at code 0, 1.65 fF gave 68.08 ps). The cause was not isolated. The cell
0 forward output now switches while `in` is still moving and couples back into it, and tap b reaches the
interpolator earlier. At ss ins_s may not exceed 68 ps.

Restoring the load would have lengthened the first coarse step by about 7 ps at ss. A weaker cell 0
forward nand (5 nmos fins) gained 0.17 ps, and a wider entry driver lost 0.05 ps. Both returns of cell 0,
which drive the interpolator inputs, were widened to 8 and 16 fins. ins_s is 66.9 ps at ss, 47.3 ps at tt
and 35.1 ps at ff. Every tap passes one return of cell 0, so the coarse steps do not move, apart from the
first, which gains the heavier load on cell 1's returns and was the short one.

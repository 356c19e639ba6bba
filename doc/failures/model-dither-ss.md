# Dither at ss, 2.4 GHz is over 4 ps by the pair-boundary step

The model bench's dither run at ss, 2.4 GHz gave 4.02 ps against the 4 ps row on the repaired cells, and
5.19 ps on the cells before the repair. The largest strobe step is always the falling edge's step from the
last fine code of an even pair to the first of the next odd pair (S = 7 to 8 and 23 to 24: 4.02 and
3.99 ps), where the other steps of the slave's falling edge lie between 1.8 and 3.3 ps. At that boundary the
coarse tap a moves and all eight legs go to tap b, and the interp bench's curves and the line run both
show the output moving further there than at any step inside a pair. At ss, 3.2 GHz the same step is
3.97 ps.

Nothing in the model changes this figure. It needs a smaller boundary step in the interpolator or a
smaller fine step at ss in band 0, and the row stays open until then.

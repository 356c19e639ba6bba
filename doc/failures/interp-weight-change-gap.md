# interp bench: no room for a weight change in band 3 at ss with doubled wire loads

With every local net at wire_factor·cwire (0.30 fF), the interp bench at ss_0p665v_110c stopped in band 3
with "the odd pair leaves only 88.0 ps between edges for a weight change" (schematic, 3.2 GHz, cells of
commit f0a3670). At 3.2 GHz the quiet gap between the late input's fall and the early input's rise is half a
period less the tap spacing, and band 3's spacing had grown with the wire load.

The probe asked for twice the two clearances (2 × (15 + 30) ps) and put the change in the middle of the gap.
The check that guards the measured cycles wants no edge of tap a, tap b or y within 15 ps before a change or
30 ps after it, so a gap of 45 ps is enough. The probe now fails only below that, and places the change 15 ps
after the last late edge plus half the spare time. The guard itself is unchanged.

At ss with the estimated loads the bench gave DNL 0.3936 LSB and INL 1.174 LSB with the new placement,
against 0.3940 and 1.178 in the CI run at 0e446c3 with the old one. With the doubled loads it ran through
band 3 and gave DNL 0.348 and INL 0.947.

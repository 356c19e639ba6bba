# Acquisition skews follow the codes set before the launch

The acquisition bench was cut from five launches (two codes each side of the period and the long launch) to
three (the nearest code each side and the long launch), in updates 1 to 3 instead of 1 to 5. The first
three-launch run held the short code from power-up. At tt it read the long code 0.098 ps and the long launch
0.11 ps away from the five-launch CI run at 4f11863, with the same codes and decisions.

A five-launch run at tt with codes 54, 58, 54, 58 and the long launch read code 58 at +4.7238 ps in update 2
and +4.7241 ps in update 4, so the skew does not drift with the time since power-up. It follows the codes set
before the launch. Two single lead codes were then tried, held through reset and update 0:

| lead code | corner | short (ps) | long (ps) | long launch (ps) |
|---|---|---|---|---|
| below the short launch | tt | +0.034 | +0.000 | −0.001 |
| below the short launch | ss | −0.281 | −0.001 | +0.006 |
| below the short launch | ff | −0.024 | +0.001 | −0.003 |
| above the long launch | ss | +0.058 | +0.059 | +0.104 |
| above the long launch | ff | +0.175 | +0.161 | −0.349 |

The figures are the change of each skew against the CI run at 4f11863, from runs by hand of the
acquisition deck as the bench builds it (schematic, 3.2 GHz). At ss the short launch depends on the code
before it, and at ff the code held at power-up moves every later skew. No node was probed for the cause. The
pattern fits weight legs and tap cells that settle for nanoseconds after a code change, and a weight leg
that stays off from power-up keeping the start-up charge that `uic` gives it, far longer at −40 °C. In the
five-launch sequence the line powered up at the code below the short launch, and the short launch followed
the code above the long launch.

The line now powers up at the code below the short launch and takes the code above the long launch half a
period later, during reset. Nothing is measured before update 1, and each launch follows the code it followed
in the five-launch sequence. Against the CI run at 4f11863 the skews then moved by +0.030, +0.000 and
+0.000 ps at tt, +0.017, −0.001 and +0.003 ps at ss, and +0.020, −0.001 and −0.003 ps at ff (short, long,
long launch), with the same codes and decisions (runs `final-*`, `signoff sim`, schematic, 3.2 GHz, commit
b812451).

The decisions' margins therefore carry a dependence on the code history of up to about 0.35 ps, well inside
the 2.2 ps that the nearest judged launch keeps at every corner.

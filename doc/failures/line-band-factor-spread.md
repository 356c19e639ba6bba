# Band 3 at ff against the interpolator's range at ss

The fine step in band 0 was 3.34 ps at ss, and the interpolator's odd pair there had an lsb of 3.43 ps
with DNL 0.25 LSB (interp bench). Lowering the fixed forward load Cf from 2.5 fF to 0.5 fF brings band
0 to about 2.2 ps at ss. Band 3 must then still reach 450 ps at ff, which needs a band 3 factor near 1.9
at ff. A capacitive band load grows less at ff than at ss, because cscale runs from 0.8 to 1.2 and the
drive is about twice as strong at ff. The same loads give band 3 a factor near 2.5 at ss, so band 3 at ss
sets the widest tap spacing that the interpolator sees.

With nmos switches of 8 fins, Cf = 0.6 fF and band loads of 1.8 and 3.6 fF, band 3 at ff reached 460.7 ps,
but the odd pair's rising edge at ss was spaced 46.6 ps (lsb 5.82 ps) with DNL 0.449 LSB against an even
pair spacing of 32.6 ps. The nmos switch passes a rising out edge with its whole load and a falling one with
part of it, so the steps alternate (see the note on band loads and rising edges).

Each band load now hangs on a transmission gate, with an inverter per band bit inside the cell, and the
loads are 1.75 and 3.5 fF. Band 3 at ss is spaced 44.1 ps on the odd rising pair with DNL 0.394 LSB, and
band 3 at ff reaches 457.9 ps. The even pair of band 3 stays about 1 ps an lsb shorter than the odd pair
at ss, which is the short first step of cell 0. The cell has six more devices.

# dcei: shared tail too narrow

The legs share one arming device on each side (ntail, ptail). With 16 fins there, the first step of a 10 ps spacing at tt was 0.86 ps against about 1.2 ps for the others (DNL 0.25, INL 0.36 after a settled cycle, and DNL 0.63 in the first cycle after a weight change). The tail drop grows with the number of legs on the early input, which compresses the steps at low weight. The tails were widened to 32 fins, which gave DNL 0.14 and INL 0.16 at the same spacing, and a first cycle within 0.07 ps of the settled one.

# Acquisition launches placed off the period

The acquisition bench places two codes each side of the code at which the band that the band search takes
reaches the period. The first version, which used band 0 only, took that code from a straight line through
codes 0 and 128 measured as in the line bench. At tt it gave code 49, while the acquisition run reached the
period between codes 47 (−0.62 ps) and 48 (+1.16 ps), so three of the four codes were long and the bench
stopped with no judged short decision.

A second deck over the eight codes around the first estimate gave 48.6, still more than a code late. It
measured WCK to the master output, while the acquisition run compares fb with ref at the detector pins, with
every block on wck. The nominal decks now measure that skew at the pins with the acquisition deck's loads, the
divider's clock inverter kept as a load and the entry gate driven from the bench, and hold the enables of the
acquisition run. At tt they gave 48.36 with the enables of their own higher code and again 48.36 with those of
code 128, so the enables are not the cause.

The remaining gap of about one code at tt is not explained. The divider drives en_m and hold_m in the
acquisition run only, and hold_m rises shortly after the launched edge has entered the entry gate. No deck was
run to separate the two. With codes 0.75 of a code clear of the estimate, the merged line cells gave one
judged short code at tt and at ss (the code meant as the nearer short one read +0.60 ps and +0.06 ps, within
half a step). The codes are now placed 1.5 codes clear of the estimate on each side, and the bench stops when
the judged decisions do not lie on both sides of the period.

On the repaired line cells this gives two judged codes on each side at tt (−3.10, −1.29, +5.17 and +6.78 ps)
and at ss (−3.94, −1.89, +6.68 and +8.86 ps). The long launch is placed near 2 T only within the band taken.
Band 0 does not reach two periods at either corner, so the long launch goes to the top code of band 3, which
is 2.09 T at tt but 3.06 T at ss, where a lower code of band 3 would have been nearer 2 T. Both read too long.

On the repaired cells band 0 no longer reaches the period at ff (code 132 by the nominal decks), and the bench
stopped there. It now runs the bands from the fastest over their whole range and takes the first that the band
search would take, by the line bench's own rule.

At ff the search takes band 1. The nominal decks put the period at code 98.67 and the acquisition run at about
99.3, so the gap changes sign between corners, and the nearest short code read −4.55 ps.

The span deck was later dropped to save CPU time (see the note on the bench's CPU time). The range deck's
straight line places the same codes at every corner, now that it measures the skew at the detector pins.

# The mismatch bench is over its CPU budget

The bench runs 23 decks a corner (two nominal runs for the lock code, the nominal seed and 20 seeds) and
must stay within 10 CPU minutes. Device evaluation takes 93 % of a run (27.3 of 29.6 s at tt, 2851 Newton
iterations over 769 time points of 1 ps), so the cost follows the device count and the simulated time.

These changes were made:

- The detector's retiming clock is held low. A single-edge run fell from 21.4 s to 14.5 s and Dm moved by
  less than 0.01 ps.
- KLU replaced the default solver. A 0.77 ns run fell from 30.0 s to 24.9 s with the same edges to 1 fs.
- The nominal runs stop at three times the code-0 delay for code 128, and the seed runs 25 ps after the
  expected fb edge.
- The seed runs start WCK high, so the measured edge is launched half a period sooner and a run lasts
  0.54 ns instead of 0.70 ns at 3.2 GHz.

A maximum step of 2 ps was not tried here, because it lengthened a 100-stage inverter chain by 2 % in the
loop bench. Pruning the idle cells beyond the tap would put ideal sources in their place, so it was not
tried either.

With the continuous start the bench took 535 s at tt on the first lines (1042 matched devices), and 749 s
at tt, 608 s at ss and 906 s at ff on the repaired lines (1210 matched devices). The ff run also repeated
its band-1 code-128 run at full length, which a longer limit for the next band now avoids. With every
change above, the repaired lines take 581 s at tt, 496 s at ss and 641 s at ff (load average 5 to 9 on
the 8-core machine). The ff corner stays over the budget because its lock code is in band 1, which costs
two more nominal runs.

Not tried yet: a shorter supply ramp and lead (20 ps each would save about 0.5 ns of the 14.4 ns
simulated at ff), and nominal-run limits taken from the band below.

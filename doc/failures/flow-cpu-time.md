# flow: the routed logic takes twice the plan's CPU

The plan gives the flow about 10 CPU minutes. The flow bench at a665718 took 1181 CPU seconds (1313 s in the
run at d20aef8 on the same logic). The detailed router took 610 s of them over four iterations (about 5.5
minutes of wall time on two threads), after 107 s of pin access analysis, and its first iteration left 560
violations.

A run with more room, CORE_UTILIZATION 30 and PLACE_DENSITY 0.5 against 40 and 0.60 (die 907 µm² against
709 µm²), was slower. Its first iteration still took 250 CPU s, it needed six iterations, and the whole
flow took 23.5 user CPU minutes against 19.9 for the same logic with the denser floorplan. The floorplan stays at 40 % and 0.60,
and the miss is listed in `signoff/pending`.

Three more floorplans and settings ran the stock flow alone (without the timing, activity and power steps)
on copies of the project at 4f11863, at the same time on the machine:

| setting | detailed route | user CPU of the flow | wall time |
|---|---|---|---|
| one thread, 40 % and 0.60 | 623 s | 949 s | 16.3 min |
| two threads, 55 % and 0.70 | 572 s, six iterations | 1408 s | 14.8 min |
| two threads, ROUTING_LAYER_ADJUSTMENT 0.5 | 379 s | 1051 s | 11.4 min |

The layer adjustment has no effect on this platform, whose global-route script sets its own 0.25. One thread
saves about 100 CPU s and costs five minutes of wall time, and the flow stays on two.

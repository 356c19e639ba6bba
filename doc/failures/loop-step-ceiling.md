# The loop check run at larger time steps and looser tolerances

The transistor run of the `loop` bench (1558 devices, six updates from three codes below lock) took 814 CPU
seconds at tt with the settings it had used since the first loop: trap, a 1 ps step ceiling and the
default tolerances. Nearly all of that time is device evaluation, at about 3.6 Newton iterations for each
of 16890 time points, so the run time follows the number of time points. Each lever below was first run
for 3 ns of the same deck at tt, comparing fb − ref and the delay of both strobe edges with the 1 ps run.

| setting | CPU (3 ns) | iterations | Dm − T shift | strobe shift | result |
|---|---|---|---|---|---|
| 1 ps ceiling, SPARSE (reference) | 137 s | 11254 | | | |
| 1 ps, KLU | about 4 % less | same | | | kept |
| 1 ps, reltol 2e-3, vntol 1e-5, abstol 1e-10 | 144 s | 10415 | 0.006 ps | 0.003 ps | no gain |
| 1.25 ps ceiling | 132 s | 9494 | +0.23 ps | +0.05 ps | kept |
| 1.5 ps ceiling | 110 s | 8339 | +0.45 ps | +0.11 ps | over 0.3 ps |
| 2 ps ceiling | 83 s | 6675 | +1.30 ps | +0.25 ps | over 0.3 ps |
| no ceiling (10 ps), trtol 1 or xtrtol 7, with or without a supply ramp | | | | | aborts |

The CPU column was taken beside other runs, so it is only good to about 5 %. The looser Newton tolerances
did not reduce the iterations, because the step ceiling, not the tolerance, ends each time point. XSPICE
forces trtol to 1 in a deck with A devices (`set xtrtol` overrides it), but without a step ceiling the run
stops at the power-up with "timestep too small" at node wck within the first 20 ps.

The accepted settings (KLU and a 1.25 ps ceiling) were then checked on the whole six-update run at tt
against the 1 ps run of the same deck. The master codes were the same (46 47 48 49 48 49) and so were
the count, signs and hold.

| update | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Dm − T, 1 ps, SPARSE (ps) | −5.891 | −3.432 | −1.750 | 0.461 | −1.750 | 0.461 |
| Dm − T, 1.25 ps, KLU (ps) | −5.664 | −3.221 | −1.519 | 0.670 | −1.519 | 0.670 |

The quarter errors over updates 4 and 5 moved from −1.52 to −1.47 ps (rising edge) and from 1.45 to
1.50 ps (falling edge), and the power from 772.4 to 772.7 µW. Every difference is inside the 0.3 ps
tolerance of the check. The run took 632 CPU seconds for 49.5 WCK cycles against 814 s for 52 cycles.
A run with KLU alone at 1.25 ps took 673 s, so KLU saves about 6 %.

Dm − T was also read at every cycle of each update in both runs. Cycles 2 to 7 agreed within 3 fs, while
cycle 1 still compares the edge launched before the code change. The bench therefore reads Dm − T in
cycle 3 and stops the run one cycle after that cycle of the sixth update, at 46.5 WCK cycles.

The run now ends half a cycle after the sampled cycle, and pauses after five updates to go on through a
sixth only when the codes have not turned (see the note on the loop's CPU time). The master anchor deck of
the loop bench runs at the same 1.25 ps ceiling, so that the model is compared with a run of the same step.

# div8: outputs late at doubled wire loads, and acquisition decisions taken a cycle late

The divider was built mostly of one-fin devices, on nets where the wire is a large part of the load. When
every wire capacitor became wire_factor·cwire with wire_factor = 2, the outputs slowed by 30 to 45 %. The
div8 bench at ss (schematic, 3.2 and 4 GHz) gave these figures with the cells of commit f0a3670, against the
CI run at 0e446c3 with the estimated loads.

| figure | wire_factor 1 | wire_factor 2 |
|---|---|---|
| ok_fwck | 1 | 1 |
| ok_4ghz (row div8_at_4ghz) | 1 | 0 |
| margin_fwck_ps | 68.8 | 29.5 |
| margin_4ghz_ps | 37.7 | 7.5 |
| uclk_delay_ps | 82.9 | 110.7 |
| en_m, hold_m, en_s delay (ps) | 41.7, 76.5, 41.4 | 53.7, 106.6, 50.9 |
| sel_delay_ps | 87.4 | 126.7 |
| ld_delay_ps | 63.7 | 88.1 |
| power_uw | 5.9 | 7.5 |

At 4 GHz sel had not settled at the end of the high half of cycles 18, 19 and 22, nor uclk at the end of
that of cycles 0, 8 and 16.

## Where the time went

The bench's 4 GHz deck was run on its own at ss with the counter's and the decode's nets probed, once with
each wire factor. Times are from the WCK rising edge.

| net | wire_factor 1 | wire_factor 2 |
|---|---|---|
| ck | 17 ps | 19 ps |
| q rising | 45 to 47 ps | 60 to 63 ps |
| q_b falling | 59 to 65 ps | 83 to 89 ps |
| sel2_b rising | 72 ps | 104 ps |
| sel | 82 to 87 ps | 117 to 127 ps |

The clock buffers held up. Each one-fin stage behind them (the flop's output NOR, its q_b inverter and the
decode gates) took about half as long again, and sel comes four such stages after ck.

## Acquisition decisions

The same cells made the acquisition bench fail at ss (row acquisition_decisions, correct = 0), with every
decision read as up = 1. The acquisition deck at ss was run on its own to 8.2 ns, with the launches of the
failing run and the divider's and detector's nets probed, at both wire factors.

In update 1 (code 7, Dm − T = −5.11 ps) WCK rises at 3525 ps to start cycle 2. sel rose at 3642 ps
(3607 ps at wire_factor 1), the load mux passed the held decision to the retiming flop at 3666 ps (3622 ps)
and the flop's master node crossed at 3671 ps. WCK fell at 3681.5 ps, only 10 ps later (55 ps at
wire_factor 1), and the master latch's keeper pulled the node back at 3697 ps. sel was still high at the
falling edge of cycle 3, and the flop took the hold latch then. By that time fb had been high for a whole
cycle through the held line input, so the arbiter read fb early at the cycle-3 reference edge and the
decision was always 1. Update 2 (code 13, +9.73 ps) failed in the same way. The master node fell at 6172 ps,
was restored at 6188 ps after WCK fell at 6181.5 ps, and up stayed high. The cause is therefore the late sel
from div8. The detector's own mux path (sel to the master node) grew from 19 to 29 ps and was left as it is.

## Fix

The cell was widened where the wire load sets the delay. Stacks were also reordered so that the input that
starts a cycle sits next to the output, which costs no power.

- Clock buffers ck_b and ck have 4 fins instead of 3.
- In every counter flop the slave transmission gate, the output NOR (both stacks) and the q_b inverter have
  2 fins.
- Every decode gate that a counter output drives (cycle0_b, cycle4_b, open_m, en_m_d_b, sel6_b, sel2_b, sel)
  has 2 fins, except the pull-ups gated by the static acq_on and track_on. The pull-downs of ld and hold_m
  have 2 fins, and the uclk inverter has 3.
- In both latch cells the input transmission gate and the q_b inverter have 2 fins.

The divider still has 190 devices. With commit c7ee435 the div8 bench (schematic, wire_factor 2) gave:

| figure | tt | ss | ff | ss, wire_factor 1 |
|---|---|---|---|---|
| ok_fwck, ok_4ghz | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| margin_fwck_ps | 90.6 | 68.9 | 105.8 | 89.9 |
| margin_4ghz_ps | 59.4 | 37.7 | 74.6 | 58.7 |
| uclk_delay_ps | 60.6 | 81.8 | 46.0 | 65.7 |
| en_m, hold_m, en_s delay (ps) | 33.3, 60.5, 33.2 | 43.4, 79.7, 43.2 | 26.5, 47.0, 26.4 | 36.3, 62.6, 36.2 |
| sel_delay_ps | 65.7 | 87.4 | 50.4 | 66.3 |
| ld_delay_ps | 46.3 | 61.4 | 35.9 | 47.8 |
| power_uw | 10.2 | 8.9 | 12.3 | 7.3 |

At ss with the doubled loads the margins and delays are back at their wire_factor-1 figures of the old cell,
for 1.4 µW more than the old cell at wire_factor 2 and 3.0 µW more than at wire_factor 1.

The acquisition bench with the same commit (schematic, 3.2 GHz, wire_factor 2) got every decision right at
every corner, with the launched codes and skews of the runs before the fix to within 0.02 ps:

| corner | correct | short margin (ps) | long margin (ps) | fine step (ps) |
|---|---|---|---|---|
| tt | 1 | 1.73 | 4.96 | 1.734 |
| ss | 1 | 1.75 | 7.23 | 2.402 |
| ff | 1 | 2.01 | 4.83 | 1.750 |

In the probed run of the acquisition deck at ss, sel now rises at 3605 ps, 80 ps after WCK, the flop's master
node settles at 3631 ps, 51 ps before WCK falls, and up rises at 3723 ps in cycle 2. bbpd was not changed,
so its bench was not run again.

Design review
=============

The plan was reviewed twice before design work, each time by reviewers who saw only the requirements and
the plan and worked concrete cases through it. Nothing was simulated in either review. Each finding below
names the test or run that covers it. A run that does not exist yet is marked pending and stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The slave's fixed path added to 61 ps at tt (entry NAND, code-0 turn and return, interpolator,
       buffer), so 4 ins_s exceeded 300 ps and even T at the slow corner.
     - Blocks line_cover_low and lock at ss.
     - Entry gate folded into cell 0, one slvt strobe stage, interpolator kept short.
     - ``line`` bench prints ``ins_s_ps`` at every corner (48.0 ps at tt, 68.0 ps at ss) and holds
       line_cover_low (282.8 ps at ss).
   * - R2
     - Separate acquisition and tracking flops switch about ten fine steps apart, so the searches end long
       and tracking restarts the search for ever.
     - Blocks lock_from_reset.
     - One arbiter decides in both modes. In acquisition the entry gate launches one edge and holds the
       line input high, and the sample one period later reads Dm <= T.
     - ``bbpd`` bench prints the threshold in both modes and holds their gap within 1 ps (0.11 ps at
       most). A run from reset on transistors is pending (the start-up sequencer is not built yet).
   * - R3
     - A loop deck started eight steps off makes eight equal decisions before its first reversal, and an
       eight-decision loss-of-lock rule restarted the band search.
     - Blocks lock_typical.
     - Loss of lock is armed only after lock and needs 16 equal decisions.
     - ``loop`` and ``loop_direct`` benches from an eight-step preset (lock flag at update 13 on
       transistors at every corner). The logic bench case of a large step before lock is pending (loss of
       lock is not built yet).
   * - R4
     - A band accepted with 10 ps to spare runs out of range after a 2 % step, and a code stuck at a clamp
       restarted acquisition for ever with no flag.
     - Risks relock_2pct and a stuck state.
     - Codes clamp at both ends, the band search keeps 20 ps of margin, and an out-of-range code starts one
       new band search and then asserts cal_fail.
     - Clamps are checked by the RTL testbench. Band margin is used by the ``loop`` bench when it picks the
       band. The logic cases of a step at a band top and of a clock outside the range, and the model's relock
       row at both rates, are pending.
   * - R5
     - With three steps of hysteresis the slave rests up to 2.9 steps off, and one slave step with DNL
       exceeds the dither row at ss.
     - Blocks quarter_error, risks dither_jitter.
     - The slave follows round(A/4) of the 12-update average and moves only at 2.5 steps, so the rounding
       term stays within 0.625 q. The fine step is held at or below 3.0 ps in every selectable band.
     - The RTL testbench checks the hysteresis bound and the rounding on every update. ``quarter_error`` is
       measured by the ``loop`` bench. The model's dither row is pending.
   * - R6
     - Band 3 at ss left the interpolator's linear range of tap spacing.
     - Risks interp_dnl and interp_monotonic.
     - Band factors of about 1.0, 1.15, 1.3 and 1.5 on a short cell.
     - ``interp`` bench at every band and corner.
   * - R7
     - The slave code register had no reset and is clocked by the strobe it steers, so a power-up state
       with no turn bit stops the strobe for good.
     - Risks a dead strobe.
     - ``code_reg`` resets to the code-0 steering, and standby reaches the divider, which opens and closes
       the slave gate while WCK is low.
     - ``code_reg`` bench checks the reset state from both starting states of every bit. The
       ``slave_reset`` bench starts the slave path with every bit opposite its reset value, and with every
       bit clear, and the strobe runs within 0.51 WCK cycles of reset release at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The master's entry gate sat behind three replicas, so its input lagged WCK by about T/2 while en_m
       and hold_m were timed to WCK. A launch 234 ps early aims the search at 1.75 T.
     - Blocks lock from reset.
     - en_m and hold_m act on the first replica's entry gate, which WCK drives directly. The later entry
       gates are tied open.
     - Built into ``master_line``. The transistor bench of acquisition decisions at each corner is pending.
   * - C2
     - The slave register sampled every strobe fall, so it could catch a code half changed by the logic and
       steer the strobe two steps wrong for a cycle, or lose the edge on input A.
     - Risks dither_jitter and a lost strobe edge.
     - ``code_reg`` loads only while ``ld`` from the divider is high, one WCK cycle an update, four cycles
       after the logic changes the codes.
     - ``code_reg`` bench checks the gated load. The flow constraint that holds the code outputs settled
       before ``ld`` is pending with the flow.
   * - C3
     - A drift of one fine step moves the master average by one step, which never moves the slave, so the
       dither row would read 0 ps whatever the slave step.
     - Hides a dither_jitter miss.
     - The model drifts T up and back far enough to cross every slave step of the band, reports the
       largest, and fails the run if S never changes.
     - Pending with the model.

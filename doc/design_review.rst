Design review
=============

The plan was reviewed twice before design work, each time by reviewers who saw only the requirements and
the plan and worked concrete cases through it, and again after the first transistor loop, after the
doubled wire loads and at the interpolator's boundary repair. Nothing was simulated in any review. Each
finding below names the test or run that covers it. A run that does not exist yet is marked pending and stands in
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
     - ``insertion`` bench prints ``ins_s_ps`` at every corner (52.6 ps at tt, 74.1 ps at ss, CI run at
       4f11863), and the ``line`` bench holds line_cover_low (293.3 ps at ss, same run), both with doubled
       wire loads.
   * - R2
     - Separate acquisition and tracking flops switch about ten fine steps apart, so the searches end long
       and tracking restarts the search for ever.
     - Blocks lock_from_reset.
     - One arbiter decides in both modes. In acquisition the entry gate launches one edge and holds the
       line input high, and the sample one period later reads Dm <= T.
     - ``bbpd`` bench prints the threshold in both modes and holds their gap within 1 ps (0.02 ps at
       most in the CI run at 28cebd1). The ``acquisition`` bench launches edges through the real divider, master path and detector
       at codes either side of T and near 2T at every corner and checks every decision. A run from reset on
       transistors is still pending.
   * - R3
     - A loop deck started eight steps off makes eight equal decisions before its first reversal, and an
       eight-decision loss-of-lock rule restarted the band search.
     - Blocks lock_typical.
     - Loss of lock is armed only after lock and needs 16 equal decisions.
     - ``loop`` and ``loop_direct`` benches from an eight-step preset (lock flag at update 13 on
       transistors at every corner, before the sequencer). The ``logic`` bench starts 24 codes off before
       lock and shows no restart, and a planted patch that unarms the rule is caught by it.
   * - R4
     - A band accepted with 10 ps to spare runs out of range after a 2 % step, and a code stuck at a clamp
       restarted acquisition for ever with no flag.
     - Risks relock_2pct and a stuck state.
     - Codes clamp at both ends, the band search tests each band 8 codes below its top (see L5), and an
       out-of-range code starts one new band search and then asserts cal_fail.
     - Clamps and both cal_fail causes are checked by the RTL testbench. The ``logic`` bench runs a 2 % step
       at the top of a band and WCK below and above the range at every corner. The ``model`` bench holds
       relock_2pct at 2.4 GHz, and the ``loop`` bench's model runs hold relock_2pct_fast at 3.2 GHz.
   * - R5
     - With three steps of hysteresis the slave rests up to 2.9 steps off, and one slave step with DNL
       exceeds the dither row at ss.
     - Blocks quarter_error, risks dither_jitter.
     - The slave follows round(A/4) of the 12-update average and moves only at 2.5 steps, so the rounding
       term stays within 0.625 q. The fine step is held at or below 3.0 ps in every selectable band.
     - The RTL testbench checks the hysteresis bound and the rounding on every update. ``quarter_error`` is
       measured by the ``loop`` bench on both strobe edges. The dither runs of the ``model`` bench at 2.4 GHz
       and of the ``loop`` bench at 3.2 GHz cross every slave step of the band, and the ``logic`` bench
       checks the bound whenever the flag is up.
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
     - Built into ``master_line``. The ``acquisition`` bench checks the launched decisions at every corner.
   * - C2
     - The slave register sampled every strobe fall, so it could catch a code half changed by the logic and
       steer the strobe two steps wrong for a cycle, or lose the edge on input A.
     - Risks dither_jitter and a lost strobe edge.
     - ``code_reg`` loads only while ``ld`` from the divider is high, one WCK cycle an update, four cycles
       after the logic changes the codes.
     - ``code_reg`` bench checks the gated load. The ``flow`` bench's SDC gives every code output an output
       delay of 1311 ps, so the routed logic holds them settled 1235 ps after WCK (386 ps of setup slack at
       the slow library, flow bench at a665718).
   * - C3
     - A drift of one fine step moves the master average by one step, which never moves the slave, so the
       dither row would read 0 ps whatever the slave step.
     - Hides a dither_jitter miss.
     - The model drifts T up and back far enough to cross every slave step of the band, reports the
       largest, and fails the run if S never changes.
     - The ``model`` bench's dither run, which drifts T from the lock code up to code 125, down to code 3
       and back.

Review after the first transistor loop
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The loop run recorded neither fb nor ref, so the model could only be compared on code sequences
       from the same logic, and an RMS measure let one extra update of latency pass at 17.7 %.
     - model_agreement could not fail.
     - fb and ref are probed and Dm − T is measured at every update. Agreement is the worst relative
       difference of ramp slope, updates to the first reversal and limit-cycle peak to peak. The reversal
       count later became the interpolated turn, which a decision at the threshold moves by a fraction of
       an update (failure note on loop model agreement).
     - ``loop`` bench at every corner. ``tests/test_measure.py`` holds the known-answer tests of the
       per-update phase measurement and the agreement, and ``tests/test_loop.py`` shows that a model with one
       extra update of latency fails the comparison.
   * - L2
     - A transistor run four codes off with register writes first would take 29 to 46 CPU minutes, on top
       of a CI run that already took 31 minutes.
     - CI misses 30 minutes.
     - The transistor run starts two or three codes off lock through one RESTORE write in its first update
       and is judged in five updates, or six where the codes have not turned after five, at a 1.25 ps step
       ceiling with KLU.
     - The speed levers and their accuracy check are recorded in the failure note on the loop step
       ceiling. The README gives each bench's CPU and the CI wall time.
   * - L3
     - The lock flag ignored the slave and survived standby, so after the searches it rose with the strobe
       19 steps short, and relock_2pct read 0.
     - Lock declared with a wrong strobe, relock_2pct could not fail.
     - The fine search ends by loading the history with M and S = round(M/4). The flag rises only while
       \|A − 4S\| < 2.5. Standby exit clears the flag, the reversal window and the last decision.
     - ``tests/rtl/tb_dll_ctrl.sv`` checks every tracking update against a reference of these rules. The
       ``logic`` bench checks the strobe at the flag from reset and after relock at every corner, and the
       ``model`` bench holds lock_from_reset, relock_2pct and the project row model_flag_strobe.
   * - L4
     - With q = 2.8 ps at ss and DNL 0.40 the largest slave step came to 3.92 ps against a 4 ps row.
     - Risks dither_jitter at ss.
     - Band 0 is faster (Cf 0.5 fF) and the band loads sit on transmission gates. The largest measured step
       of every band the search can take is budgeted at 3.6 ps.
     - ``interp`` prints the largest step of each band and ``line`` the band taken at 2.4 and 3.2 GHz. The
       ``model`` bench's dither run gives dither_jitter at both rates.
   * - L5
     - A 20 ps band margin is about 9 codes in band 3 but 15 in band 0, and at ff, 2.4 GHz only band 3
       reaches T.
     - cal_fail inside the range.
     - The band search tests every band at code 128 less an 8-code OFFSET register. Band 3 at ff reaches at
       least 450 ps.
     - ``line`` bench (Dm_max 493.4 ps at ff in the CI run at 2245030). The ``logic`` bench's band-3 case at
       ff, 2.4 GHz, and the ``model`` bench at ff, 2.4 GHz, which locks in band 3. The ``loop`` bench picks
       its band with the same test at code 120.

Review after the doubled wire loads
-----------------------------------

One reviewer read the requirements, the plan with its closing steps and the
landed project with the figures of its CI run, and worked the closing steps through by hand. The findings
covered here are those on the logic bench's block data, on both strobe edges under mismatch and on the
planted faults, and then on the random jitter estimate and the runs from reset on transistors (F4 and F5),
which were built last.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - One model run that measures its tables once and sweeps 2.4 to 3.2 GHz gives only the last band
       measured its own fractions and anchors, and at ss band 0's tables move by 0.3 to 0.4 ps between the
       two rates. The logic bench's block data were also measured on cells that no longer existed.
     - dither_jitter and model_flag_strobe would no longer come from bench step sizes, and the logic bench
       would judge a line that is gone.
     - The model rows keep their two rates. The logic bench sweeps lock from reset and relock after ±2 % at
       every 100 MHz of the range at each corner, on block data of every band measured on the present
       cells and stamped with the hash of the cells, decks, table builder and code map they come from.
     - ``logic`` bench sweep (2068 checks, no failure, largest lock count 30 and relock count 14 updates,
       model, CI run at 9135359). ``tests/test_logic_cases.py`` fails once these sources no longer match
       the block data, which ``make logic-cases`` regenerates.
   * - F2
     - The mismatch bench measured the rising strobe edge alone under its 20 seeds, while quarter_mismatch
       judges the worse edge.
     - quarter_mismatch could pass on the better edge.
     - Each seed run goes on past the falling WCK edge half a period after the rising one, until fb has
       fallen. The falling edge's Dm is fb less ref on falling crossings, each edge's figures are printed,
       and ``quarter_3sigma_ps`` is the worse edge's |mean ± 3σ|.
     - ``line_mismatch`` bench at every corner in the CI run at 5cc7fee: the falling edge is the worse one at tt,
       ss and ff (4.64, 3.67 and 4.02 ps against 2.67, 3.57 and 1.78 ps on the rising edge), both against the
       rising Dm that the loop locks. ``tests/test_mismatch.py`` picks the worse edge
       from unequal figures in both orders, and fails on a run without a falling crossing. The failure note
       on the mismatch bench's band and falling edge reads one seed's crossings.
   * - F3
     - A fault on a model row reruns the model bench at three corners, and faults run one after another
       after the rows, so the fault phase would grow from 6.4 to about 19 minutes and CI past 200 CPU
       minutes. The layout slip reran the whole line bench at three corners.
     - CI time, and the two-core machine's 120-minute cut.
     - The interpolator slip is declared on ``dither_jitter_ss``, the dither row at ss and 3.2 GHz alone, so
       it reruns one model run. ``insertion_match`` moves to the short ``insertion`` bench of the two code-0
       paths, with the line bench's 300 ps lead, and the layout slip reruns that.
     - Fault entries in ``signoff/strobe_dll.toml``. The slip gives a dither of 5.39 ps at ss (model bench
       on a patched copy of bd0b727), and the layout slip +4.13, +6.20 and +2.78 ps at tt, ss and ff
       (insertion bench on a patched copy of 8122dd9). CI phase times are in the README.
   * - F4
     - Thermal noise from ``.noise`` at a DC bias, cut at fWCK/2, holds only 3 to 6 % of a 4 to 10 ps node's
       kT/C, and one kick per node and edge gives no sensitivity across the transition.
     - random_jitter and the jitter budget understated four to six times.
     - Each node's Γ(τ) comes from a transient with ten charge kicks across its transition ahead of each
       strobe edge, against a kick-free run with the same breakpoints. Each device's drain current noise
       S(τ) comes from ``.noise`` with its terminals held at the biases along the edge, and
       σ² = Σ∫Γ²S/2 dτ with no frequency cut. Flicker is the edge's shift for a slow current times the 1/f
       density from 1 MHz to fWCK/2. The kicks cover every node of the active slave path at the lock code,
       because a first bench on three nodes gave 0.058 ps at tt where the whole path gives 0.096 ps.
     - ``noise`` bench in the CI run at 82d81fa: 0.096, 0.105 and 0.072 ps rms on the worse edge at tt, ss and ff
       (estimate, schematic), with the RC known-answer test in ``tests/test_noise.py`` (0.1825 ps against
       0.1833 ps in closed form, 0.2577 against 0.2592 ps at twice the capacitance). The CPU note on the
       noise bench gives the node lists and the cuts.
   * - F5
     - A transistor run from reset through lock, standby, a 2 % step and relock needs at least 40 updates at
       about 175 CPU s each, past the 120-minute limit of the only whole-loop bench.
     - The recorded run would be cut off.
     - ``make`` runs the ``whole_lock`` bench from reset to the lock flag and four updates beyond, and
       ``make relock`` the ``whole_relock`` bench from a RESTORE write through standby, a +2 % step and
       relock. Each has its own bench entry (240 and 300 minutes), runs outside CI and measures the blocks
       and runs the model first.
     - ``whole_lock`` at 2741696: lock in 25 updates (model 24), 4122 CPU s for the transistor run.
       ``whole_relock`` at 51bba24: relock in 11 updates after +2 % (model 12). Both at tt, 3.2 GHz,
       schematic, and recorded in the datasheet's section on lock and relock on transistors.
       ``tests/test_whole_loop.py`` holds the counting, the strobe figures and the judge of a finished run.

Closing the specification
-------------------------

The plan's closing steps listed one more item, found in the loop bench's own master tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The interp bench measured each pair alone on fixed taps, so interp_dnl never held a step across a
       pair boundary. In the loop bench's master tables (band 0, 3.2 GHz, CI run at bd0b727) the step from
       111 to 112 had DNL −0.59, −0.30 and −0.94 LSB at tt, ss and ff.
     - interp_dnl judged less than the interpolator as the line uses it, and it is missed once the
       boundaries count (0.605 LSB at tt on those cells; 0.510 at ss and 0.817 at ff in scratch runs of
       bands 0 and 3).
     - The interp bench steps a five-cell line, wired and enabled as the master line, through codes 0 to
       24 on both edges in every band. The interpolator has a tail for each input on each side, joined by
       a 2-fin device, and a keeper that takes a and b in both orders.
     - ``interp`` bench at every corner (DNL 0.341, 0.362 and 0.328 LSB at tt, ss and ff on the cells of
       5794100) and its known-answer tests in ``tests/test_interp.py``. The failure note on the
       pair-boundary step holds the attempts. The five-cell sequence reaches code 24; the master table's
       boundaries further along the line come from the model's composition, which the datasheet's
       interpolator section compares with the bench.

Review at the interpolator's boundary repair
--------------------------------------------

The first findings below come from the tables and logs of a clean-clone CI run at e03ddca and from loop
bench runs at rates inside the range. One reviewer then read the plan's repairs with that run's logs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The model's master table built every odd pair from its later tap with the top code's end stage, where
       the idle input comes first. At ss, 3.2 GHz it stepped 3.90 ps from code 7 to 8 where the transistor
       loop stepped 2.60 ps, and every step into an odd pair's first code read +0.65 to +0.79 LSB.
     - model_agreement at 16.0 % at ss against 20. Lock, relock and the band search ran on wrong master
       steps.
     - Every pair is built from its first tap, with end stages and fractions taken from a sequence run of
       the interp bench's master-style deck in the band the bench locks in.
     - ``loop`` bench at every corner: model_agreement 2.0, 4.5 and 6.1 % at tt, ss and ff in the CI run at
       f8588ea, against 1.2, 16.0 and 9.6 % at e03ddca, and the table steps 2.52 ps from 7 to 8 at ss. The
       failure note on the master table's boundary steps gives the launched steps and the tables before and
       after. ``tests/test_model_blocks.py`` builds an odd pair with a known end stage and bow in both orders
       of its taps, and recovers known fractions and end stages from a synthetic sequence run.
   * - K2
     - The slave's launched tables stepped from code 31 to its top code 32 by +0.54, +0.55 and +0.50 LSB on
       the falling edge, and the master's from 127 to 128 by +0.45 to +0.51 LSB. The top code's idle input
       was the earlier tap, and the interp bench stopped at code 24.
     - interp_dnl was met only because its bench never reached the code.
     - The interp bench steps the master-style line and the slave line from code 0 to 32, both edges, every
       band, and interp_dnl and interp_inl take the worse line. Each line gets a dummy cell beyond its last
       cell: the top code turns the last cell alone, and a gate in the line turns the dummy, so the idle
       input is the later tap as at every pair's first code.
     - ``interp`` bench at every corner in the CI run at 5cc7fee: interp_dnl 0.336, 0.348 and 0.347 LSB at tt,
       ss and ff over both lines, with the step into the top code at −0.26 to +0.26 LSB. The failure note on the top code's idle tap gives the
       steps before and after. ``tests/test_interp.py`` covers both sequences, the top step's DNL and the
       worse line in either order, ``tests/test_codes.py`` the top code's map, and the RTL testbench the
       regenerated code map tables.
   * - K3
     - The model bench at 3.2 GHz and the loop bench measured the same blocks at every corner in separate
       runs.
     - CPU budget.
     - The loop bench measures the blocks once, with the slave anchors and the band-search check, and runs
       the model's lock, relock and dither at 3.2 GHz before its settling and transistor runs. The locked
       rows at 3.2 GHz take the loop bench's figures, and the model bench runs at 2.4 GHz alone.
     - ``loop`` bench at every corner (``lock_from_reset_fast``, ``relock_2pct_fast``,
       ``dither_jitter_fast``), and the ``model`` bench at 2.4 GHz alone, in the CI run at f8588ea.
       ``tests/test_model_harness.py`` covers the shared model-rows function and ``tests/test_loop.py`` the
       loop bench's figure names. CI phase times are in the README.
   * - G1
     - The split left model_flag_strobe at both rates and dither_jitter_ss, the planted slip's row, at
       3.2 GHz on the model bench, so its 3.2 GHz runs would have stayed.
     - CPU budget and the model-row fault.
     - model_flag_strobe and dither_jitter_ss move to 2.4 GHz on the model bench, where the dither drift
       still takes the slave over S = 1 to 31 at ss. The loop bench's project row ``loop_flag_strobe`` holds
       the rising flag figure at 3.2 GHz and prints the falling one beside it.
     - The planted interpolator slip fails ``dither_jitter_ss`` at ss, 2.4 GHz with 4.70 ps against 4 ps, and
       ``loop_flag_strobe`` reads 1.91, −3.22 and 0.35 ps (CI run at f8588ea).
   * - G2
     - A check of the composed master table against one launched delay at 0.3 ps could not pass, because an
       isolated launch arrives early, and a failed check would have ended the bench and lost every loop
       figure at that corner.
     - Every loop row at a corner lost while the table is right.
     - The master anchor, with WCK running and the same step ceiling, adds the nearest boundary of each kind
       to the lock codes. The bench compares steps, not delays, and prints the worse difference as
       ``boundary_step_err_ps`` without ending the run.
     - Project rows ``model_boundary_steps`` (+0.18, +0.15 and +0.06 ps at tt, ss and ff, 2.4 GHz) and
       ``loop_boundary_steps`` (+0.13, −0.08 and +0.19 ps at 3.2 GHz) against ±0.3 ps, CI run at f8588ea.
       ``tests/test_model_blocks.py`` checks the boundary codes, the step errors in both orders and a
       missing code.
   * - G3
     - With the noise bench, the boundary anchors and the slave's top code, CI comes to about 190 CPU
       minutes at e03ddca's machine state and up to 248 at a slower one.
     - 200 CPU minutes and the two-core machine's 120-minute cut.
     - CI is budgeted at 155 CPU minutes at e03ddca's speed, and each CI run records the flow bench's CPU as
       the speed reference. The cuts named and measured before the noise bench are in the CPU note on CI's
       budget.
     - CI phase times in the README. The clean-clone CI run at 5cc7fee took 281.8 CPU minutes, about 135 to
       170 at e03ddca's speed by the unchanged div8, code_reg and bbpd benches (130 by the flow bench, whose
       code map changed). The 200 CPU minutes are missed on this machine, and the miss stands in
       ``signoff/pending``.
   * - G4
     - The hash guarding the logic bench's block data covered ``cells/*.sp`` alone, so a repair of the table
       builder left ``tests/cases`` on tables with the 3.9 ps step.
     - Range coverage of lock and relock behind logic_bench.
     - The hash covers the cells, the block benches' decks, the interp bench's deck, the table builder and
       the code map. The case files were regenerated with ``make logic-cases`` after the repair.
     - ``tests/test_logic_cases.py`` on the wider hash, with a known digest and a change to each kind of
       covered file. The case files come from ``make logic-cases`` at c0ce1f0, and the ``logic`` bench ran
       2068 checks with no failure on them (CI run at f8588ea).
   * - G5
     - line_mismatch chose its band with the top code less 20 ps, so at ff it locked in band 1 at code 87
       (slave 22) while the band search, the loop and the model lock in band 0 at code 116 (slave 29).
     - quarter_mismatch at ff was judged away from the operating point.
     - The mismatch bench runs each band at the search code and takes the first band that the band search
       takes (``blocks.searched``), then its lock code as before.
     - ``line_mismatch`` bench at ff in band 0 at code 116 (slave 29) in the CI run at 5cc7fee, where
       quarter_mismatch reads 4.02 ps. ``tests/test_mismatch.py`` gives the
       two rules different bands on a synthetic table, in both orders.

Review of the modes beyond the specification
--------------------------------------------

The plan for the modes beyond the specification was reviewed before the fast relock was built. Nothing was
simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Relock counts from the first uclk edge after stby falls. Two edges synchronise stby, edge 3 leaves
       STANDBY and the first decision is used at edge 4, so a search of 4, 2 and 1 codes sets its last
       code at edge 6 and a confirming decision comes at edge 7. The flag could not rise within the first
       limits of 4 updates with no frequency change and 6 after 2 %, and a flag held for a reversal after
       edge 7 would come at update 7 or 8 with no change.
     - The fast-relock rows fail by construction.
     - Counted as relock_2pct counts. Limits of 9 updates after ±2 % and 7 with no change (goals 8 and 6).
       S ramps during the search, so the ramp overlaps the confirming decision, and the search's bracket of
       the last code stands for the first reversal, so the confirming decision at edge 7 raises the flag
       once S has reached round(M/4).
     - ``model`` bench rows ``model_fast_relock``, ``model_fast_relock_unchanged`` and both strobe edges
       at 2.4 GHz (7 and 7 updates at tt, ss and ff, at 8cbd7b0 and 9d5a9d8), and the ``loop`` bench's
       rows ``loop_fast_relock`` and ``loop_fast_relock_unchanged`` at 3.2 GHz (7 and 7 at every corner,
       at 86497d3). The ``logic`` bench's sweep with
       FAST = 1 at every corner and rate, and ``fast_relock_cases``, which check that the first decision is
       the exit update's sample (3553 checks, no failure, at 8cbd7b0). The RTL testbench's FAST relocks.
       ``whole_relock`` with FAST = 1 on transistors at tt, 3.2 GHz at 4c9aba0 relocked in 7 updates,
       equal to the model's count.

strobe_dll datasheet
====================

strobe_dll places each channel's write strobe a quarter of the forwarded write clock WCK late, at 2.4 to
3.2 GHz and without trim. A master delay line is locked to one WCK period by a bang-bang loop, and each
channel's slave line follows a quarter of the master code. After reset the macro calibrates itself with a
band search and two binary searches, and after standby it relocks from its retained codes. It is designed on
the ASAP7 predictive FinFET kit at 0.7 V ±5 % from −40 to 110 °C.

Characteristics
---------------

The table gives every row of the sign-off with its limit and its worst, typical and best figure over the
corners tt (0.70 V, 25 °C), ss (0.665 V, 110 °C) and ff (0.735 V, −40 °C), at 3.2 GHz unless a rate is
named. Schematic figures are simulated on the transistor netlists with the doubled wire loads, which are the
layout step of this kit. Model figures come from the loop model around the real logic, on blocks measured on
the schematic at the same corner and rate. The random jitter is an estimate from device noise and simulated
edge sensitivities, not a measured spread.

.. include:: characteristics.rst

The whole loop on transistors was also run from reset and through standby outside CI (tt, 3.2 GHz,
schematic), beside the model on the same corner's blocks. The section on lock and relock on transistors
gives the runs.

.. list-table::
   :header-rows: 1

   * - whole loop on transistors
     - transistors
     - model
     - run
   * - lock from reset
     - 25 updates, 62.5 ns
     - 25 updates, 62.5 ns
     - ``whole_lock`` at 73caa4b (``make``)
   * - relock after +2 % through standby, FAST = 1
     - 7 updates, 17.2 ns
     - 7 updates, 17.2 ns
     - ``whole_relock`` at 4c9aba0 (``make relock``)
   * - strobe − T/4 at the lock flag, rising / falling
     - +0.78 / +3.03 ps
     - +0.38 / +2.67 ps
     - ``whole_lock``
   * - strobe − T/4 at the relock flag, rising / falling
     - +0.10 / +2.28 ps
     - −0.38 / +1.94 ps
     - ``whole_relock``

Operation
---------

The master path is locked to one WCK period and the slave path delays WCK by a quarter period. Both paths
are built from the same cells. A path's delay is its fixed insertion plus a code times the fine step
q = t_c/8, where t_c is one coarse cell's delay in the selected band. The master path starts with three
replicas of the slave's code-0 path, so its insertion is four times the slave's, and the slave follows a
quarter of the master code. The quarter then holds at every period, corner and band without trim.

The coarse line is NAND-steered. Each cell has a forward NAND, a turn NAND and two return NANDs, one for
chain A and one for chain B. Chain A turns at even cells and chain B at odd cells, so the line offers two
taps one coarse step apart. The interpolator mixes them in eight steps. On an even pair the weight on B
rises with the fine code and on an odd pair it falls, so the tap that moves at a coarse step carries no
weight at the boundary code. Two capacitors on each forward node, each switched by a transmission gate,
set four bands of t_c. Band 0 carries only a light fixed load, so its fine step stays near 2.4 ps at ss
(line bench, CI run at 2245030).

Each replica in the master path drives 17.5 fF where the strobe drives 20 fF and the code register's clock
pin. A replica's successor is driven by a strobe-buffer edge, which is slower than WCK through its source,
and the lighter load brings the replicas back to four times the slave's insertion. The replica loads are
capacitors of the macro and spread with cscale, so the match, and the quarter with it, holds for a strobe
load that spreads with them (20 fF × cscale in every bench). With the strobe held at 20 fF while the macro's
capacitors are 20 % light, the falling strobe fails the quarter-error limit at ss.

The insertion bench holds that match to ±1 ps (row ``insertion_match``). It launches one WCK edge into both
paths at code 0 in band 0, 300 ps after the supply ramp as the line bench does, with WCK from an 18 ps edge
through 200 Ω × rscale and the strobe loaded by 20 fF × cscale, and stops once the master's edge is out. It
prints ins_m, ins_s and the error ins_s − ins_m/4. In ``make wire-loads`` at 5794100 (schematic, doubled wire
loads) the error is 0.38, −0.11 and 0.65 ps at tt, ss and ff, and each run took 24 to 29 CPU s. Before the
interpolator's split tails it was 0.31, −0.24 and 0.63 ps.

The interpolator (dcei) is contention-free on both edges. Each of its eight legs pulls the output through
its selected input in series with an arming tail, and a retention cell (a C-element on both inputs and the
output) arms the pull-down tails before a rising window and the pull-up tails before a falling one. In a
window only the early input's legs drive, and no leg fights them, so no reset phase is needed. Each input
has its own tail on each side, and a 2-fin device joins the two. With one tail for all legs, the disarmed
tail floated and reached the output through the legs of the input that had not switched yet, which slowed
every code but the first of a pair, whose idle input carries no legs. With the tails apart, the first
code's eight legs loaded one tail and came out late. Between edges a keeper holds the output: two stacks
of the inverted output, a and b, with a and b in both orders and the inverted output next to the output,
so it conducts only once the output has switched and treats the two inputs alike.

One arbiter in the detector (bbpd) decides in acquisition and in tracking, so both modes share one
threshold. Its decision is held and then retimed on a WCK falling edge once an update, chosen by `sel`
from the divider. The logic moves the master code one step an update (bang-bang) at uclk = WCK/8. The
slave follows round(A/4), where A is the average of the last 12 master codes, and moves only when
\|A − 4S\| reaches 2.5 steps. Its code enters through ``code_reg``, which loads on a strobe falling edge
only while ``ld`` is high, one WCK cycle an update, four cycles after the logic changes the code. Every
change of the strobe's steering therefore lands in the quiet half cycle.

Codes
-----

A code M = 8c + f (f = 0 to 7) selects the pair c of adjacent taps and the fine weight. The master line
has 17 cells (M = 0 to 128) and the slave line 5 cells (S = 0 to 32).

.. list-table::
   :header-rows: 1

   * - pair c
     - tap A
     - tap B
     - weight on B
   * - even
     - c
     - c + 1
     - f
   * - odd
     - c + 1
     - c
     - 8 − f
   * - top (M = 128, S = 32)
     - last cell (16, 4)
     - dummy cell
     - 0

Each line ends in a dummy cell. The top code turns the last cell alone and enables every cell, and a gate in
the line turns the dummy when the last cell's turn is high and the one before it low. The dummy then hands
tap B the later idle edge, as at the first code of every even pair. At every other code the dummy's turn is
low, and it returns the static levels of the line's end.

Interpolator
------------

The ``interp`` bench measures the interpolator as each line uses it. A five-cell line, wired and enabled as
the master line's first five cells and ended by a dummy cell (``benches/interp.sp``), with the
interpolator, the strobe buffer and the 20 fF strobe load behind it, is stepped through codes 0 to 32, one
WCK cycle a code, after a settling cycle at code 0. Its last cell stands for the master line's cell 16, so
the step into code 32 is the master's step into 128. The slave line itself (``benches/interp_slave.sp``),
with every cell enabled, is stepped the same way from code 0 to its top code 32. Each sequence crosses four
pairs and both kinds of boundary: 7→8 and 23→24 from an even pair to an odd one, where tap A moves, and
15→16 from odd to even, where tap B moves. At each boundary and at the top code the input that moves carries
no weight and lands on the later tap. A probe run of the same deck at codes 0, 8, 16, 24 and 32 finds the
quiet gap before each change. The bench then checks that no change falls on an edge of y, just after an
edge of a tap weighted in the code it leaves, or about an edge of a tap weighted in the code it enters.
Each code is read in the first cycle after its change, except the first code of each pair and the top
code, which are held one more cycle and read in the second: where the line's delay passes half a period,
the old turn still passes the edge that WCK has launched before the change. Both edges are read in every
band, at 3.2 GHz. In the master-style deck WCK reaches cell 0 through a strobe buffer and 17.5 fF, as the
last replica's output does in the master line. DNL is each of the 32 steps against the mean step of the
same sequence, INL is taken from the end-point line of the same sequence, and the row takes the worse
line. The bench prints the steps into and out of each pair's first code and into the top code in ps and in
LSB. The plot below, drawn by the plot step of ``make interp-plot`` from the tt run of the CI run at
5cc7fee, gives the transfer and the DNL of both lines at tt (master-style solid, slave dashed).

.. image:: plots/interp_transfer_tt_0p70v_25c.png

Figures below come from the ``interp`` bench in the CI run at 5cc7fee (schematic, doubled wire loads).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - DNL, worst of every step, band, edge and line (LSB)
     - ≤ 0.5
     - 0.336
     - 0.348
     - 0.347
   * - the same, master-style line / slave line (LSB)
     -
     - 0.336 / 0.333
     - 0.339 / 0.348
     - 0.325 / 0.347
   * - DNL of the step into the top code, master-style / slave (LSB)
     -
     - −0.17 to +0.02 / −0.16 to +0.01
     - −0.05 to +0.26 / −0.05 to +0.21
     - −0.26 to −0.12 / −0.26 to −0.12
   * - DNL of the steps into and out of a pair's first code (LSB)
     -
     - −0.28 to +0.34
     - −0.31 to +0.33
     - −0.35 to +0.32
   * - INL over the sequence, worse line (LSB), stretch
     - ≤ 0.5
     - 1.14
     - 1.63
     - 0.81
   * - mean step, bands 0 / 1 / 2 / 3 (ps)
     -
     - 1.79 / 2.50 / 2.94 / 3.76
     - 2.37 / 3.50 / 4.23 / 5.46
     - 1.40 / 1.85 / 2.11 / 2.62
   * - largest step, bands 0 / 1 / 2 / 3 (ps)
     -
     - 2.31 / 3.28 / 3.93 / 4.70
     - 3.16 / 4.51 / 5.62 / 7.33
     - 1.77 / 2.46 / 2.77 / 3.16

The interp bench took 837, 824 and 762 CPU s at tt, ss and ff in that run, against 276, 272 and 349 s
for the master-style sequence to code 24 alone at f8588ea. Before the dummy cells, the step into the top
code had DNL +0.55 on the slave and +0.54 on the master-style line at ss (failure note on the top code's
idle tap).

On the cells before the split tails, an earlier form of this bench, which read each code in the first cycle
after its change, gave DNL 0.605 LSB at tt in every band. Scratch copies of it gave 0.510 at ss and 0.817 at
ff in bands 0 and 3. The worst step was always a step into a pair's first code. The failure note on the
pair-boundary step gives the cause and every attempt.

INL misses the stretch row. Each pair bows, most of all in band 3 at ss, where the tap spacing is about 45
ps. There the first pair also spans only 38.5 ps on the rising edge, against 45.9 and 44.1 ps for the next
two: cell 0's extra forward load puts tap 0 on the line of the other taps in band 0 alone. One attempt on
INL raised Cy from 4.4 to 6 fF. It gave 1.41 LSB at ss in band 3 (scratch copy of the bench, that band
alone), but it made the interpolator 2.1 ps slower on the rising edge and 2.8 ps on the falling edge at ss.
The master's insertion holds four interpolators, so the shortest master delay at ss would have reached about
298 ps against the 300 ps row. That attempt was not kept.

The model builds its tables from the launched tap arrivals and this bench's own sequence (see Block
measurement), and prints its band tables' boundary steps in the same form. In the loop bench's tables of the
CI run at 5cc7fee (3.2 GHz, schematic), band 0's master table steps into the first code of an odd pair (8,
24, ... 120) with DNL between −0.16 and −0.08 LSB at tt, −0.04 and +0.06 at ss and −0.27 and −0.19 at ff.
It steps into the first code of an even pair (16, 32, ... 112) and into the top code 128 with DNL between
−0.01 and +0.03, +0.22 and +0.26, and −0.16 and −0.11. Its steps into the nearest boundary of each kind came
within 0.19 ps of the launched steps (``boundary_step_err_ps``). Before that repair the table put +0.65 to
+0.79 LSB on every step into an odd pair's first code at ss, because it built the odd pairs from the top
code's end stage (failure note on the master table's boundary steps). The slave's tables are moved onto
launched delays at every pair's end codes. Their boundary steps are −0.37 to +0.27 LSB, the step into the
top code 32 included (−0.13 to +0.26). Before the dummy cells that step read +0.43 to +0.60 LSB, and the
master's step into 128 +0.45 to +0.51.

Matching
--------

The slave follows a quarter of the master code, so threshold mismatch between the two paths moves the strobe
off T/4. The ``line_mismatch`` bench flattens the master path, both detector buffers and the slave path and
gives each transistor its own threshold offset, 25 mV/√fins, over 20 fixed seeds. It takes the band as the
band search does (the first band whose delay at code 120 reaches T) and the lock code on the line through
codes 0 and 128 of that band. Each seed run launches a rising WCK edge in tracking and runs on through the
falling edge half a period later. Both strobe edges are judged against a quarter of the rising master delay,
which the loop locks to T, so the falling edge carries the master's own difference between its edges. The
row takes the worse edge's |mean ± 3σ|. Figures are from the CI run at 5cc7fee (schematic, 3.2 GHz).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - band, lock code (slave code)
     -
     - 0, 60 (15)
     - 0, 9 (2)
     - 0, 116 (29)
   * - rising edge: mean, σ (ps)
     -
     - +0.62, 0.68
     - −1.37, 0.74
     - +0.26, 0.51
   * - falling edge: mean, σ (ps)
     -
     - +2.87, 0.59
     - +1.75, 0.64
     - +2.33, 0.56
   * - |mean ± 3σ|, rising / falling (ps)
     -
     - 2.67 / 4.64
     - 3.57 / 3.67
     - 1.78 / 4.02
   * - quarter_mismatch, worse edge (ps)
     - ≤ 8
     - 4.64
     - 3.67
     - 4.02

The falling edge's mean follows the master: in the nominal runs its falling delay is 11.2, 17.3 and 6.3 ps
longer than its rising delay at tt, ss and ff, a quarter of which lands on the falling strobe. The bench took
731, 619 and 905 CPU s.

Strobe edges over the range
---------------------------

The loop locks the master's rising edges alone, so only the rising strobe is placed by the loop. The falling
strobe carries a quarter of the master's own difference between its edges, because the slave is a quarter
of the same path, and the slave path's own difference at its code. Both grow with the code, since every
cell the edge passes adds its own small difference. In the logic bench's sweep the falling strobe lies 0.8 to
4.4 ps later than the rising one at every flag, and it comes out early only where the rising strobe is
itself early (ff at 2.4 GHz in band 3, down to −2.45 ps after the −2 % step). ``quarter_error`` (transistors in lock) and ``quarter_mismatch`` judge the worse edge and are met.
The rows at the lock flag (``model_flag_strobe``, ``loop_flag_strobe``) judge the rising edge, and the
falling figure is printed beside them with no limit.

.. list-table::
   :header-rows: 1

   * - strobe − T/4 (ps), rising / falling
     - tt
     - ss
     - ff
     - run
   * - at the lock flag, 2.4 GHz (model)
     - −1.59 / +3.03
     - −1.99 / +3.36
     - −3.14 / −2.31
     - ``model`` bench, CI run at 5cc7fee
   * - at the lock flag, 3.2 GHz (model)
     - +1.91 / +4.20
     - −3.22 / +3.28
     - +0.32 / +2.30
     - ``loop`` bench's model runs, CI run at 5cc7fee
   * - in lock on transistors, 3.2 GHz (schematic)
     - +0.78 / +3.03
     - −0.56 / +2.37
     - +0.58 / +2.42
     - ``loop`` bench's transistor run, CI run at 5cc7fee

The logic bench's sweep gives both edges at every lock flag from 2.4 to 3.2 GHz in steps of 100 MHz at each
corner, on the block data of every band (model). **The falling edge exceeds 5 ps at one point: at ss,
2.6 GHz, after the +2 % step, it was +5.40 ps in the sweep of the CI run at 9135359, and +5.23 ps in the
CI run at 5cc7fee on the block data regenerated after the top-code repair.** No row limits the falling edge
at a flag, and the rising edge stays within ±5 ps everywhere. Balancing the rise and fall delays of the
slave path is the first margin work after this specification, and a strobe duty-cycle corrector the first
mode beyond it.

.. include:: sweep_edges.rst

Jitter
------

The strobe carries three kinds of jitter. Dither is the slave step that lands on the strobe when the slave
code moves in lock. It is bounded and deterministic, and its row takes the largest strobe step of either
edge while WCK drifts across the band (model, on the bench's measured steps). Supply ripple moves the strobe
with the supply, in proportion to the ripple (ripple bench, 14 mV peak to peak at 100 MHz, tt). Random
jitter comes from the device noise of the slave path. The master's noise reaches the strobe only through its
code, behind the bang-bang loop and the slave's hysteresis, so it is not counted. The threshold mismatch
between the paths is a fixed offset of each part, not jitter, and ``quarter_mismatch`` holds it.

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The ``noise`` bench (``strobe_dll/noise.py``) runs the slave line at each corner's lock
code and kicks every node of the active path (the entry gate, the forward nands up to the turned taps, their
turn and return nodes, the interpolator's inputs, armed tails and output, and the strobe) with small charges
at ten times across its transition ahead of each strobe edge. A tap that carries one unit of eight is left
out, because its nodes moved the variance by 0.3 % or less at tt. The strobe edges' shifts against a
kick-free run give each node's sensitivity Γ(τ). ``.noise`` of every device with its terminals held at the biases of
the kick-free run gives its drain current noise S(τ). The thermal variance is Σ∫Γ²S/2 dτ with no frequency
cut, because every edge samples the whole noise band. The flicker part is the edge's shift for a slow
current times the 1/f density from 1 MHz to fWCK/2. The noise of the WCK source belongs to the PHY and is
left out. On an RC node with a known kT/C crossing jitter, the same code gives 0.1825 ps against 0.1833 ps
in closed form, and 0.2577 ps against 0.2592 ps with the capacitance doubled (``tests/test_noise.py``).

.. list-table::
   :header-rows: 1

   * - strobe jitter
     - kind
     - tt
     - ss
     - ff
     - run
   * - dither, largest strobe step, 2.4 GHz (pp)
     - deterministic, bounded
     - 2.31
     - 3.21
     - 3.17
     - ``model`` bench, model, CI run at 5cc7fee
   * - dither, largest strobe step, 3.2 GHz (pp)
     - deterministic, bounded
     - 2.30
     - 3.16
     - 1.77
     - ``loop`` bench's model runs, CI run at 5cc7fee
   * - supply ripple, 14 mV pp at 100 MHz (pp)
     - deterministic
     - 1.23
     -
     -
     - ``ripple`` bench, schematic, CI run at 5cc7fee
   * - random, rising / falling edge (rms, estimate)
     - random
     - 0.096 / 0.094
     - 0.100 / 0.105
     - 0.070 / 0.072
     - ``noise`` bench, schematic, CI run at 82d81fa
   * - of which flicker, worse edge (rms, estimate)
     - random
     - 0.003
     - 0.003
     - 0.003
     - ``noise`` bench, CI run at 82d81fa
   * - total at a bit error rate of 10⁻¹² (pp)
     -
     - 4.89
     - 5.91
     - 5.41
     - dither + ripple + 14.07 × random

All figures are in ps. The deterministic parts add peak to peak, because nothing keeps them apart in
time. The random part is Gaussian and adds as 2Q times its rms (Q = 7.03 at 10⁻¹²), as in the dual-Dirac
model. The total takes the worse rate's dither, the tt ripple at every corner, and the worse edge's random
jitter. Thermal noise carries almost all of the random part. The entry gate and the forward nands carry
most of it at tt and ff (62 % and 71 %), and at ss, where the lock code 2 leaves a short forward path, the
entry gate and the strobe buffer carry 59 %.

.. image:: plots/noise_sources_tt.png

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices
     - function
   * - ``dcell``
     - in out rti rto rpi rpo en turn b0 b1 vdd vss
     - 24
     - coarse cell: forward, turn, turning return and passing return NANDs, two band loads on
       transmission gates
   * - ``dcell0``
     - wck en_g hold out rti rto rpi rpo en turn b0 b1 vdd vss
     - 34
     - cell 0 with the entry gate wck·en_g + hold
   * - ``dcei``
     - a b w0 … w7 y vdd vss
     - 106
     - contention-free interpolator, inverting, thermometer weight on b
   * - ``strobe_buf``
     - in out vdd vss
     - 2
     - one slvt inverter into the 20 fF strobe load
   * - ``ckbuf``
     - in out vdd vss
     - 4
     - reference buffer and its matched copy in the feedback path
   * - ``bbpd``
     - ref fb wck sel up vdd vss
     - 70
     - arbiter, hold latch and retiming flop; up = 1 when fb rose first
   * - ``div8``
     - wck rst_n stby acq uclk en_m hold_m en_s sel ld vdd vss
     - 190
     - Johnson counter, gates for the entry, update clock and strobes for the detector and the register
   * - ``code_reg``
     - d0 … d12 ld clk rst_n q0 … q12 vdd vss
     - 256
     - slave code register, falling edge, gated by ld, reset to the code-0 steering

The parents ``master_line`` (1054 devices), ``slave_line`` (268) and ``dll_analog`` (1846) wire the cells.
In ``master_line`` the divider's ``en_m`` and ``hold_m`` act on the first replica's entry gate, which WCK
drives directly, and the later entry gates are tied open.

Divider timing
--------------

Cycle k = 0 to 7 of an update starts at a WCK rising edge, and uclk rises at the start of cycle 0.

.. list-table::
   :header-rows: 1

   * - output
     - tracking
     - acquisition
   * - en_m, en_s
     - high
     - en_m high for the rising edge of cycle 1, changed while WCK is low
   * - hold_m
     - low
     - rises in the high half of cycle 1, falls in the low half of cycle 4
   * - sel
     - cycle 6
     - cycle 2
   * - ld
     - cycle 4
     - cycle 4

In standby en_m and en_s are low and sel stays low. acq and stby from the logic are taken in cycle 4.

The detector's retiming flop takes sel at the WCK falling edge of the same cycle, so sel and the detector's
load mux must settle within half a WCK period. In a run of the acquisition deck at ss with doubled wire
loads (schematic, 3.2 GHz, commit c7ee435, with those nets probed), sel rises 80 ps after WCK and the flop's
master node settles 51 ps before WCK falls.

Logic
-----

The logic (``dll_ctrl``) runs at uclk. After reset it calibrates the band, finds the lock code by two
binary searches and then tracks one step an update. The slave code follows the master, and a register port
holds the settings, the status and the code load that a PHY uses to restore retained codes.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - uclk, rst_n
     - in
     - update clock, asynchronous active-low reset
   * - up
     - in
     - detector decision: 1 when fb is early (Dm < T), so M rises
   * - stby
     - in
     - standby request from the PHY, asynchronous, synchronised by two uclk flops
   * - we, addr[3:0], wdata[7:0]
     - in
     - register write, taken at a uclk rising edge
   * - rdata[7:0]
     - out
     - register at addr, combinational
   * - m_turn[16:0], m_en[16:0], m_w[7:0], band[1:0]
     - out
     - master steering and band
   * - s_d[12:0]
     - out
     - slave turn bits (4:0) and weight (12:5), to ``code_reg``
   * - acq
     - out
     - acquisition mode, to ``div8``
   * - gates_off
     - out
     - closes both entry gates, to the ``stby`` pin of ``div8``
   * - locked
     - out
     - lock declared
   * - cal_fail
     - out
     - calibration failed
   * - m_code[7:0], s_code[5:0]
     - out
     - codes, for observation

Every output is known while reset is held, whatever the inputs, and after release.

Sequencer
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - state (STATUS 7:4)
     - action
     - acq, gates_off
     - exit
   * - START (0)
     - holds code 0 in band 0, entered by reset and by a restart
     - 0, 0
     - next update to BAND, or to ZERO in the forced band
   * - BAND (1)
     - tests bands 0 to 3 in turn at code 128 − OFFSET
     - 1, 0
     - to ZERO at the first band that reads too long, to FAIL after band 3
   * - ZERO (2)
     - tests code 0
     - 1, 0
     - to COARSE if code 0 reads too short, to FAIL otherwise
   * - COARSE (3)
     - binary search of M bits 6 to 3 from 64
     - 1, 0
     - to FINE after bit 3
   * - FINE (4)
     - binary search of M bits 2 to 0
     - 1, 0
     - to TRACK after bit 0, with the slave history loaded
   * - TRACK (5)
     - bang-bang tracking, slave hysteresis, lock detection
     - 0, 0
     - to BAND (or ZERO) on loss of lock or a first clamp run, to FAIL on a second clamp run
   * - STANDBY (6)
     - holds every code and flag
     - 0, 1
     - when the request ends, to FAIL if cal_fail is set, to RELOCK if FAST is set and lock has been
       declared since the codes were last loaded, to TRACK if the codes are kept from a lock or a RESTORE,
       and to BAND (or ZERO) otherwise
   * - FAIL (7)
     - holds the codes with cal_fail asserted
     - 0, 0
     - only by a restart, a RESTORE or reset
   * - RELOCK (8)
     - windowed search of 4, 2 and 1 codes around the kept master code, then a confirming decision
     - 0, 0
     - to TRACK with the flag once the search has bracketed the code and S has reached round(M/4), or to
       TRACK without it when the three search decisions agree

A standby request (the synchronised ``stby`` pin or CTRL bit 1) moves every state except STANDBY to
STANDBY at the next edge, without a code change. A RESTORE write goes to TRACK, or stays in STANDBY while
standby is requested, and a restart goes to START, or to STANDBY with the codes no longer kept. Both
take precedence over the state's own exit.

Searches
~~~~~~~~

A search decision is a WCK launch sampled one period later, high when Dm ≤ T. The binary searches keep
each bit of M that reads high, so they end at the last code with Dm ≤ T, one step below the tracking
boundary. Band b is accepted when it reads low at code 128 − OFFSET (Dm > T). The binary searches stay
within codes 0 to 127, and tracking reaches 128 when it is needed.

Each trial code is held for two updates and only the decision seen at the second edge is used. A mode set
at edge n reaches ``div8`` in cycle 4 of update n. While acq is high, a trial code set at edge n is
therefore launched in update n, one WCK cycle after the code change, and again in update n + 1 with the
line settled. The
decision of that second launch is the one seen at edge n + 2. The same rule covers the first trial after
acq rises, whose update n has no launch at all. When the fine search ends at edge n, acq falls with the
final code and the tracking sample in cycle 6 of update n gives the first tracking decision at edge n + 1.

.. list-table::
   :header-rows: 1

   * - step
     - decisions
     - updates
   * - START
     - 0
     - 1
   * - band search, band b chosen
     - b + 1
     - 2b + 2
   * - code 0
     - 1
     - 2
   * - coarse search
     - 4
     - 8
   * - fine search
     - 3
     - 6

Tracking therefore starts 2b + 19 updates after START (19 to 25). With FORCE set the band search is
skipped and tracking starts 17 updates after START.

Tracking, lock and range
~~~~~~~~~~~~~~~~~~~~~~~~

Each tracking decision moves M by one step, and M clamps at 0 and 128. The slave keeps the last 12 master
codes as the oldest code and eleven single steps, and holds E = 12·A − 48·S, where A is their average.
S steps by one towards round(A/4) when E reaches ±HYST (30, so 2.5 steps), and S clamps at 0 and 32. At
the end of the fine search and at a RESTORE the history is filled with M and S = round(M/4), and at the
end of RELOCK it is filled with M while S keeps its code.

Lock is declared when the last 16 tracking updates hold at least LOCK reversals (4) and the updated E lies
within ±HYST. The flag stays until loss of lock, a clamp run, standby exit, a RESTORE, a restart or reset.
Once lock has been declared, loss of lock is armed until the next band search or RESTORE, and 16 equal
decisions in a row start a new band search. Standby exit clears the flag but not the arming.

A clamp run is 16 decisions in a row that push M outwards while it is held at 0 or 128. The first one
starts a new band search and the second one asserts cal_fail. Lock declaration forgets the first one.
cal_fail is also asserted when no band reads too long at 128 − OFFSET and when code 0 reads too long.
cal_fail is cleared by a restart, a RESTORE or reset.

Standby
~~~~~~~

``stby`` passes two uclk flops, so standby is entered two or three edges after the pin rises. In standby
``div8`` closes both entry gates and issues no sel, so up holds its last value and is ignored. The exit
clears the lock flag, the reversal window and the last decision, and keeps the codes, the history and E.
Whether it goes to TRACK or to RELOCK, the first decision is the tracking sample of the exit update.

Fast relock
~~~~~~~~~~~

With FAST set (CTRL bit 2, its reset value) a standby exit after a lock relocks by a windowed search
around the kept master code M0. The exit goes to RELOCK when FAST is set at the exit edge and lock has
been declared since the codes were last loaded by a search or a RESTORE, which is when loss of lock is
armed. Otherwise the exit goes to TRACK and the loop relocks one step an update, exactly as with FAST
clear.

Relock is counted from the first uclk edge after the ``stby`` pin falls, as ``relock_2pct`` counts it.
Edges 1 and 2 synchronise the pin and edge 3 leaves STANDBY. The first decision is the exit update's own
tracking sample, taken at M0 in the new period and used at edge 4.

.. list-table::
   :header-rows: 1

   * - edge
     - master code after the edge
     - decision used
   * - 3
     - M0, RELOCK entered
     -
   * - 4
     - M0 ± 4
     - the exit update's sample at M0
   * - 5
     - ± 2
     - the sample at M0 ± 4
   * - 6
     - ± 1, the last search code
     - the sample at M0 ± 4 ± 2
   * - 7
     - ± 1, a tracking step
     - the confirming decision at the last search code

M clamps at 0 and 128. From edge 4 on, S moves one code an update towards round(M/4) of the code set at
the same edge. It never moves by two, because a jump across a pair boundary moves the weighted input and
puts a runt on the strobe. The master may move 4 or 2 codes in one update, because no decision is taken
within three WCK cycles of a code change and the master's output is not a product clock.

The strides add up to 7, so three agreeing decisions leave M exactly 7 codes from M0 (fewer at a clamp),
and the crossing then lies beyond the window. At edge 6 RELOCK hands over to TRACK without the flag, which
then waits for the ordinary lock rule. When the decisions do not all agree, the codes one below and one
above the last search code have both been tried and read opposite ways, so the crossing lies within one
code of it. That bracket stands for the first reversal. The confirming decision at edge 7 raises the flag
if S has reached round(M/4), and otherwise the flag rises at the first later reversal with S there. After
eight confirming decisions without the flag RELOCK hands over to TRACK without it. Whenever RELOCK ends, the
history is filled with M and E is set to 12·M − 48·S, with the S then held.

Standby requested during RELOCK is entered at once, as from any state, with the history filled at the
codes held, and the next exit relocks from them. A CTRL write during RELOCK sets FAST for the next exit,
and the relock in progress goes on. A restart, a RESTORE and reset take precedence as in every state.

The flag therefore rises at edge 7 when S is at its target by then, whatever the step inside the window, which
is 23.3 ns at 2.4 GHz and 17.5 ns at 3.2 GHz. The limits are 9 updates after a 2 % step (30.0 and 22.5 ns at
the two rates) and 7 with no step, with both strobe edges within ±5 ps of T/4 at the flag. The goals are 8 and
6 updates and ±3 ps. The count of 6 is out of reach by construction, since the search sets its last code at
edge 6 and the flag waits for the confirming decision.

The table gives the FAST figures of the ``model`` bench at 2.4 GHz (tt at 8cbd7b0, ss and ff at 9d5a9d8,
which differs from it in documents alone) and of the ``loop`` bench's model runs at 3.2 GHz at 86497d3.
All are model figures on blocks measured on the schematic with doubled wire loads, and the margin to the
limit is given in parentheses.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt, 2.4 GHz
     - ss, 2.4 GHz
     - ff, 2.4 GHz
     - tt, 3.2 GHz
     - ss, 3.2 GHz
     - ff, 3.2 GHz
   * - updates after +2 % and −2 %, the worse
     - ≤ 9
     - 7 (2)
     - 7 (2)
     - 7 (2)
     - 7 (2)
     - 7 (2)
     - 7 (2)
   * - updates with no step
     - ≤ 7
     - 7 (0)
     - 7 (0)
     - 7 (0)
     - 7 (0)
     - 7 (0)
     - 7 (0)
   * - rising strobe − T/4 at the flag, worst of the three runs (ps)
     - ±5
     - +0.64
     - −2.49
     - −1.01
     - +0.38
     - −1.63
     - +0.32
   * - falling strobe − T/4 at the flag, worst of the three runs (ps)
     - ±5
     - +3.09
     - +1.76
     - −1.15
     - +2.82
     - +3.28
     - +2.30

In the ``logic`` bench's sweep at 8cbd7b0 (model, on the block data of every band in ``tests/cases``) every
one of the 135 FAST relocks raised its flag at update 7, from 2.4 to 3.2 GHz at each corner. The worst rising
strobe error at those flags was −1.44, −2.81 and +2.04 ps at tt, ss and ff, and the worst falling one +3.49,
+4.81 and +3.25 ps (ss, 2.7 GHz, after the return from −2 %). The ±3 ps goal is thus met by the rising edge
and missed by the falling one, which carries the strobe path's duty-cycle distortion. In the model bench's
runs a 2 % step moved the crossing by 2 to 5 codes, inside the 7-code window. A step beyond it (5 % at tt, 3.2
GHz in the logic bench) hands over to tracking and locks by the ordinary rule.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - addr
     - name
     - access
     - reset
     - bits
   * - 0
     - CTRL
     - rw
     - 0x04
     - 0 restart (write 1 for a new acquisition from START, reads 0), 1 standby request (OR-ed with
       ``stby``), 2 FAST (a standby exit after a lock relocks through RELOCK)
   * - 1
     - BAND
     - rw
     - 0x00
     - 1:0 forced band, 2 FORCE (the searches run in the forced band without a band search)
   * - 2
     - OFFSET
     - rw
     - 8
     - band-search code 128 − OFFSET (0 above 128)
   * - 3
     - LOCK
     - rw
     - 4
     - 3:0 reversals needed within 16 updates
   * - 4
     - HYST
     - rw
     - 30
     - slave threshold in twelfths of a step
   * - 8
     - STATUS
     - ro
     - 0x00
     - 0 locked, 1 cal_fail, 2 in standby, 3 reads 0, 7:4 sequencer state
   * - 9
     - MCODE
     - ro
     - 0
     - master code
   * - 10
     - SCODE
     - ro
     - 0
     - slave code
   * - 11
     - BANDNOW
     - ro
     - 0
     - 1:0 band in use
   * - 12 to 15
     - RESTORE
     - wo
     -
     - writing M at 12 + b loads band b and M (128 above 128), fills the history with M and
       S = round(M/4), clears the lock flag, the reversal window and the last decision, and tracks

Unused addresses read 0 and ignore writes. A setting written at edge n acts from edge n + 1, and OFFSET and
FORCE act at the next band search. Every CTRL write sets FAST from bit 2, so a write that requests or ends
standby or restarts must carry bit 2 to keep it. HYST below 24 can step S past round(A/4), and the slave then
oscillates.

RESTORE must only be given a band and code read back (BANDNOW, MCODE) from a lock at the same WCK rate
and supply state, give or take the 2 % of a frequency change. The loop tracks from whatever it is given.
A code whose delay lies near 2T locks on the second period, and a code in a slower band than the band
search would take locks with a coarser fine step (at tt the rising strobe was then 7.0 ps off in band 3 at
2.725 GHz, logic bench, model on the tt block data of the cells at 2d38a5b). The lock flag can also rise
with the slave one step behind round(M/4) after a RESTORE several codes from lock, because the 12-update
average still holds the approach.

Cosimulation wrapper
~~~~~~~~~~~~~~~~~~~~

``dll_cosim`` wraps ``dll_ctrl`` for ngspice's d_cosim in Icarus. With start high at reset release it
writes RESTORE (address 12 + start_band, data start_m) at the first uclk edge after release, so tracking
runs from the given codes in the first update. dout stays 0 until that edge, and ngspice receives it as
``dout_upper[74:64]``, ``dout_middle[63:32]`` and ``dout_lower[31:0]``, in that order.

.. list-table::
   :header-rows: 1

   * - vector
     - bits, most significant first
   * - din[14:0]
     - start_band[1:0] (14:13), start_m[7:0] (12:5), start (4), stby (3), up (2), rst_n (1), uclk (0)
   * - dout[74:0]
     - cal_fail (74), s_code (73:68), m_code (67:60), gates_off (59), acq (58), locked (57), s_d (56:44),
       band (43:42), m_w (41:34), m_en (33:17), m_turn (16:0)

The testbench ``tests/rtl/tb_dll_ctrl.sv`` closes the logic around an ideal master line per band and the
detector and divider timing above, in which a launch one cycle after a code change reads inverted. It
checks every tracking and RELOCK update against a reference of the rules above, and the searches' band,
code and update count at 26 periods from 300 to 441 ps. Its FAST relocks (no step, ±2 %, ±5 % and the
window clamped at 128 and at 0) check the first search step against the exit update's sample and the flag
within 7 or 9 updates of the pin, or the hand-over without a flag beyond the window. Standby during a
relock, FAST cleared during one and reset during one are checked too.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

``dll_ctrl`` and ``dll_code_map`` are taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts
under ``$FLOW_HOME``) by ``flow/run.sh``, which the ``flow`` bench runs (``make flow``). Synthesis maps to
the slow library (CORNER = WC). Placement, tree and routing repair at the slow and the fast library together
(CORNERS = slow fast) with margins of 10 ps for setup and 20 ps for hold. The stock repair after the clock
tree is skipped, and ``flow/post_cts.tcl`` reads the SDC again with the tree built, repairs and legalises, so
that the port budgets are timed against the real tree. Every result, log and report of a run stays in its
run folder.

The constraints (``flow/dll_ctrl.sdc``, ps and fF) hold uclk at 400 MHz and apply a 5 % derate, early and
late. uclk leaves ``div8`` 46 to 82 ps after the WCK edge that starts an update (div8 bench, uclk_delay_ps
at ff and ss, schematic, commit bd0b727). Budgets that count from WCK at 3.2 GHz are therefore moved by
46 ps, and the 36 ps spread is setup uncertainty. Hold checks compare edges of the same ``div8`` output and
carry no uncertainty. Inputs are driven by BUFx2_ASAP7_75t_R (uclk by BUFx4_ASAP7_75t_R), and every output
carries 4 fF, an estimate for the steering gates and their wire.

.. list-table::
   :header-rows: 1

   * - ports
     - constraint
     - origin
   * - up
     - input delay 2027 ps, 699 ps early
     - the detector's retiming flop changes up 42 ps after the WCK fall of cycle 6 in tracking (probed
       acquisition run at ss in the divider's failure note, commit c7ee435). The early change is the fall
       of cycle 2 in acquisition with uclk at its latest.
   * - m_turn, m_en, m_w, band, s_d, acq, gates_off, locked, cal_fail, m_code, s_code
     - output delay 1311 ps
     - settled four WCK cycles after uclk less the 15 ps setup of ``code_reg`` (1235 ps after WCK)
   * - we, addr, wdata, rdata
     - 1000 ps on each side, from the mean clock arrival at the registers
     - 40 % of the period to the PHY's own uclk flops
   * - rst_n
     - input delay 2297 ps
     - released at the WCK fall before the rise that starts uclk
   * - stby
     - at most 500 ps to the first synchroniser flop, no hold check
     - asynchronous

up settles about 0.4 ns before the uclk edge, which is far less than the tracking arithmetic takes at the
slow library. The next state is therefore built for both decisions (``branch[0]`` and ``branch[1]``), and
up only selects one of them in front of the registers. Yosys (equiv_make, equiv_simple and equiv_induct)
proved the split logic equivalent to the single next-state logic of commit bd0b727.

The figures below come from ``signoff sim signoff/strobe_dll.toml flow --corner tt_0p70v_25c`` at commit
a665718, on the routed layout. Timing is reported on the final database with the parasitics that the flow
extracted, one library loaded at a time, with the derate. Cells and area leave out fillers and taps.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - worst setup slack, slow library (SS, 0.63 V, 100 °C)
     - 69.9 ps (rdata, from addr)
     - ≥ 0
   * - worst setup slack, fast library (FF, 0.77 V, 25 °C)
     - 151.2 ps (reset recovery)
     - ≥ 0
   * - worst hold slack, slow library
     - 43.8 ps (band_offset, from wdata)
     - ≥ 0
   * - worst hold slack, fast library
     - 17.4 ps (band_offset, from wdata)
     - ≥ 0
   * - setup slack from up, slow library
     - 84.0 ps
     -
   * - setup slack of the code outputs, slow library
     - 386.0 ps
     -
   * - violations left by the detailed router
     - 0
     - 0
   * - power in tracking, typical library (TT, 0.70 V), 400 MHz
     - 244.7 µW
     - ≤ 2000
   * - cells
     - 1941 (1723 after synthesis)
     - plan 1500
   * - cell area
     - 224.0 µm²
     -
   * - CPU of the bench
     - 1181 s
     - plan 600 s

The power comes from switching activity measured in simulation. ``flow/tb_activity.sv`` writes RESTORE
(band 1, code 70) and closes the logic around an ideal master line (180 ps plus 1.9 ps a code) and an ideal
detector that sets up 2027 ps after each edge. The WCK period grows by one master step every 32 updates for
eight steps and shrinks back, so the master code spans 9 codes and the slave moves 4 times. After 64 updates the routed
netlist (``6_final.v`` with the kit's cell models, zero delay) is dumped for 512 updates, and OpenSTA reads
the VCD onto every pin (6765 pins). Glitches are not counted. The same testbench on the RTL must leave the
same codes at every update, or the bench fails. The waveforms stay in the run folder.

Of the cells, 133 are tie cells for the unused set or reset pin of each flop, about 100 buffer the ports and
32 form the clock tree. Detailed routing took 610 of the 1181 CPU seconds. The plan's figures for cells and
CPU are missed, and both are listed in ``signoff/pending``.

Loop model
----------

The loop model (``strobe_dll/model.py``) closes the real logic around the analog blocks as measured at one
corner, one update at a time. The logic runs in Icarus under cocotb, driven by the harness in
``strobe_dll/harness.py``, which gives every uclk edge the detector decision that the model computes from
the codes the logic set.

In update n the master line holds the code M[n] set at edge n, and its delay Dm = L(band, M) is read from
the measured table of the band in use. Dm runs from the common WCK point to the detector's data pin, less
the reference buffer to its clock pin. The decision seen at edge n + 1 is taken as follows:

- In tracking (select in cycle 6) up = 1 when Dm − T, wrapped into ±T/2, lies below the detector's
  threshold.
- In acquisition (launch in cycle 1, select in cycle 2) up = 1 when Dm − T lies below the threshold, for Dm
  up to 5T.
- Inside the metastable window around the threshold the decision is a seeded random bit.
- div8 takes acq and gates_off in cycle 4, so cycles 0 to 3 of update n run in the mode set at edge n − 1.
  An update with no select, and every update with the gates closed, keeps the previous decision.

The strobe delay of either edge is Ds = Ls(band, S[n]) from the slave's tables. One extra update of latency
can be set for comparison, and the decision then comes from M[n − 1].

Block measurement
~~~~~~~~~~~~~~~~~

``strobe_dll/blocks.py`` measures the tables at the run's corner and WCK rate. One transient per band
(``benches/model/lines.sp``) holds the master and slave paths, the feedback and reference ckbufs and the
detector as their load. The first pulse (launch A) is launched with the last two cells of each line turned
(16 and 15, 4 and 3) and no weight on B, so the dummy cells stay off, and it is timed at every forward node
and both return chains. A second pulse is launched at code 0 once the line has drained. A tap between the
ends arrives when the last tap of its chain does, less the forward cells and return cells it skips.
Every code is then built from the first tap of its pair, the delay from that tap through the interpolator
and strobe buffer at the pair's first code, and the fraction of the spacing to the next pair's first tap.
Code 0 takes its own launched delay from tap to output (from the other path, which carries the same load).
The top code, whose idle input comes from the dummy cell, is built as the first code of an even pair. The
other end stages and the fractions come from a sequence run of the interp
bench's own deck (``benches/interp.sp``, codes 0 to 24 on a five-cell line stepped as the master line, at
the run's WCK rate and a 1.5 ps step ceiling), as differences from code 0. Pair 0 runs from cell 0's own turn, every
odd pair takes pair 1's figures, and every later even pair takes pair 2's, whose taps both come back down
the return chains. At the first code of a pair every leg sits on its earlier tap and the later tap is idle,
and both taps are timed there. The built delays at code 0 and in launch A, each with the other path's end
stage, must agree with the launched delays of the same run within 1 ps, or the bench fails.

The detector's threshold is found at its pins with the detector bench's sweep. The metastable window is the
skew range in which the latch has not resolved half a period less the reference buffer after ref rises,
extrapolated from its resolve times at 2 ps and 0.5 ps of skew. It comes out at 0.005 ps or less
(0.0047 ps at ss, 3.2 GHz, model bench at 82457a7), so the random bit is hardly ever drawn.

Bands are measured from band 0 up to the first whose delay at the band-search code (120) reaches T,
which is the band the search stops in. A band the search passes over is measured only where the search
reads it. Every line run but band 3's pauses once launch A has reached fb, and ends there if fb at code
120 (fb of launch A less the spacing of taps 16 and 15) comes more than 2 ps ahead of the next ref edge.
Code 120 is then built from launch A as in a whole run and must come out at least 1 ps
short of T, or the band is measured in full. The pause on a node voltage leaves the time steps as they were,
so a run that goes on matches one without the check. The slave's code 0, where reset leaves it during the
search, is launched once on its own path (``benches/model/anchors.sp``). A later band, and every code of a
passed-over band that the search does not read, is measured only when a model run reaches it. That band is
then measured in full with its own sequence run, and the model runs again.

Only the band the search stops in gets its own sequence run, and the bands before it take its fractions.
The run is made at the bench's own WCK rate, because at ss the steps into the first codes of pairs came out
0.2 to 0.3 ps shorter at 2.4 GHz than at 3.2 GHz. In that band the slave is also launched at the end codes of every interpolator pair (0, 7, 8, 15, 16,
23, 24 and 32) on its own path, with the master's first replica cells, the reference buffer and the
detector as the other loads on WCK (``benches/model/anchors.sp``). Each pair of both slave tables is moved
onto those launched delays, the correction running linearly across the pair, so the step from one pair to
the next is a launched one. The composed tables had overstated the pair-boundary step of the falling edge
by up to 0.45 ps at ss.

An edge that follows others down the line arrives up to 1.2 ps later than an isolated launch (short decks at
ss, 3.2 GHz, schematic, recorded in the failure note on loop model agreement), so the
chosen band's master table is moved onto Dm measured with WCK running (``benches/model/master_anchors.sp``),
at the two codes about the table's crossing of one period. The same deck holds the first code of the odd
pair and of the even pair nearest the lock code, each with the code below it, and the bench prints the
worse difference between the table's step into them and the launched step as ``boundary_step_err_ps``. A
project row holds it within ±0.3 ps in the model and loop benches, and a wrong table fails that row
without ending the bench. Steps are compared, because the offset that an isolated launch carries cancels
in them. The codes run in ascending order with the divider on WCK, the first held two periods and read
in its second, every later one held one period and read once. The model bench runs it at the 1 ps step of
every block deck. The loop bench runs it at its transistor run's 1.25 ps ceiling, because the comparison
needs both to carry the same numerical error (+0.12 to +0.45 ps on Dm against 1 ps, loop bench runs at every
corner, schematic). The loop bench's model runs read the same table.

In acquisition the loop launches one edge an update through the master's entry gate, after the line has
idled for most of an update, and that edge reaches the detector later than the running edges of the table.
The lateness builds up along the whole path (0.11 ps after the gate's cell, 0.81 ps after line cell 0 and
1.63 ps at fb at tt, 3.2 GHz) and grows with the idle time up to about eight periods. The launch deck
(``benches/model/launch.sp``) holds the master path alone, runs two periods at the lock code below the
period, shuts the gate as div8's en_m does and passes one edge eight periods after the last running one.
The gated delay less the running delay in the same deck is ``launch_offset_ps``, which the model adds to
Dm in its acquisition decisions (band search, zero check, coarse and fine searches) and nowhere else. It
was +1.66, +0.40 and +1.96 ps at tt, ss and ff at 3.2 GHz (logic block data at 73caa4b, schematic), and
came within 0.1 ps of launches through div8 at code 60 at tt, 3.2 GHz (failure note on the model's
acquisition launch).

The tables are written to ``blocks.json`` in the run folder, with the band and rate of the fractions. The
model and loop benches each measure the blocks once a run in this way, with the band-search check and the
slave anchors. The ``loop_direct`` bench reads no strobe delay from the tables and measures every band up to
the one the search stops in without either.

Model bench
~~~~~~~~~~~

The model bench measures the blocks at the corner and runs the loop model around the logic at 2.4 GHz, the one
rate at which the sign-off runs it. The same runs at 3.2 GHz, the corners' own rate, are made by the loop
bench on its block measurement before its settling and transistor runs, and the rows at that rate
(``lock_from_reset_fast``, ``relock_2pct_fast``, ``dither_jitter_fast``, ``loop_flag_strobe`` and the
``loop_fast_*`` rows) take the loop bench's figures. Both benches make the runs and add the bands they reach
in the same way, and print the figures below under the same names.

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - ``lock_cycles``
     - updates from reset release to the lock flag, band search and binary searches included
   * - ``relock_cycles``
     - the worse of two runs that lock, write CTRL 0x00 (FAST = 0) in the first of 32 held updates, enter
       standby through the stby pin, step WCK by +2 % or −2 % and leave standby, counted from the pin's
       release to the lock flag
   * - ``fast_relock_cycles``
     - the same two runs with CTRL written 0x04 (FAST = 1), the worse; each is also printed
       (``fast_relock_up_cycles``, ``fast_relock_down_cycles``)
   * - ``fast_relock_unchanged_cycles``
     - the same run with FAST = 1 and no step
   * - ``dither_pp_ps``
     - in lock, T drifts by 1/64 of a mean fine step an update from the lock period up to the band's code
       125, down to code 3 and back, and the figure is the largest strobe step of either edge; the run
       fails if S never moves
   * - ``flag_strobe_err_ps``
     - rising strobe delay less T/4 at the lock flag of each of the three runs with FAST = 0, the worst
   * - ``flag_strobe_fall_err_ps``
     - the same for the falling edge against the WCK falling edge, which carries the strobe path's duty-cycle
       distortion and gates nothing
   * - ``fast_flag_strobe_err_ps``, ``fast_flag_strobe_fall_err_ps``
     - either edge at the flag of each of the three FAST = 1 runs, the worst

A lock that has not come after 1000 updates prints 1001. The bench also prints the band, the lock code,
the updates of each sequencer state in the lock from reset, and for the FAST run after +2 % those of each
state it passed through from the pin's release (``fast_relock_up_relock_search_updates`` and so on). It
prints the largest fine step of the band and of the slave, the threshold, the window, the bands measured in
full and passed over, and the CPU time of each block. It prints the DNL
of every step into a pair's first code in the band's master and slave tables, in the interp bench's form,
with the worst of each as ``master_boundary_dnl_lsb`` and ``slave_boundary_dnl_lsb``.

The loop bench prints the same model figures, the block checks and the CPU of each block. A model figure
whose name the loop bench already gives its own figure takes a ``model_`` prefix there, so the model's band
and lock code are ``model_band`` and ``model_lock_code``. The CPU of the model runs is ``model_cpu_s`` and
that of the blocks ``blocks_cpu_s``. A model run that cannot be judged fails either bench once it has
printed its figures, and the loop bench makes its settling and transistor runs first.

Logic bench
~~~~~~~~~~~

The logic bench first runs the reset test of ``dll_ctrl`` in Icarus, which counts the outputs that are
unknown while reset is held and after release. It then closes ``dll_ctrl`` under cocotb around the loop
model, with the block data of every band at each corner from ``tests/cases/blocks_tt.json``,
``blocks_ss.json`` and ``blocks_ff.json``. Every case records its checks. The bench fails on a failed
check, on a cocotb test that stops with an error or records no check, and on a sweep that misses a point.

The sweep covers every 100 MHz from 2.4 to 3.2 GHz at each corner. At each rate the loop locks from reset
and holds the flag for 16 updates. With FAST = 0 it then passes through standby three times, eight updates
each through the ``stby`` pin, with WCK stepped inside it by +2 %, back to the rate and by −2 %. With
FAST = 1 it then passes through standby five times, stepped back to the rate from −2 %, not stepped, by
+2 %, back to the rate and by −2 %, so that every FAST step is 2 % or none. Each relock is held for 16
updates. The returns to the rate stand in for a second lock from reset, which would repeat the first
exactly. The checks are as follows:

- the lock comes within 128 updates of reset release, in the band that the band search rule gives (the
  fastest band whose Dm − T at code 120 is at or above the detector's threshold)
- every relock with FAST = 0 comes within 32 updates of the pin's release, counted as the model bench counts
  them, and tracks from the kept codes without a band search
- every relock with FAST = 1 comes within 9 updates (7 with no step), enters RELOCK at the kept codes, and
  its first search step of 4 codes follows the exit update's own sample
- cal_fail never rises, including at the steps just outside the range
- the rising strobe lies within ±5 ps of T/4 at every flag

The falling edge's error at the flag is printed without a limit (``sweep_fall_err_ps``), because the
master locks rising edges only. The bench prints each figure over the whole sweep with the point where it
occurred, and then for each corner.

.. list-table::
   :header-rows: 1

   * - test
     - checks
   * - ``standby_cases``
     - standby through the pin (FAST = 0) and CTRL bit 1 (FAST = 1) is entered and left within four updates,
       keeps the codes, clears the flag at exit and resumes with a first step of 1 or 4 codes, and standby
       before lock restarts acquisition
   * - ``fast_relock_cases``
     - at each corner at 2.4 and 3.2 GHz, FAST relocks with no step, after ±2 % and after the return raise
       the flag as RELOCK ends, within 7 or 9 updates, with the first decision the exit update's sample;
       ±5 % at tt, 3.2 GHz, beyond the window, ends the search 7 codes out and locks by the ordinary rule
       within 32 updates with no flag before it; stby raised at the exit relocks again from the held codes;
       FAST cleared during a relock leaves it to finish and the next exit tracks; reset during a relock
       restores every reset value; kept codes 125 and 3 with the crossing moved to 127.5 and 0.5 clamp the
       search at 128 and 0 and still raise the flag at the crossing
   * - ``loss_of_lock_cases``
     - a step from 2.4 to 2.8 GHz in lock restarts the band search at the 16th equal decision, and a start
       24 codes off lock before any lock tracks in without a restart
   * - ``band_three_case``
     - lock in band 3 at ff, 2.4 GHz, the only band that reaches T there
   * - ``calibration_failure_cases``
     - WCK outside the line's range on either side at each corner asserts cal_fail within 128 updates and
       never the flag
   * - ``clamp_cases``
     - clamp runs at codes 128 and 0 restart the band search or assert cal_fail at the 16th outward
       decision, and a lock forgets the first clamp run
   * - ``hysteresis_case``
     - the slave follows a slow drift in lock and the flag holds
   * - ``register_cases``
     - reset values, writes and reads (FAST included), read-only registers, the state in STATUS, RESTORE,
       restart and a forced band
   * - ``random_sequences``
     - 200 seeded sequences of standby, restart, RESTORE and 2 % steps, with FAST kept at 1, end locked
       within 256 updates, with no cal_fail

Every case also checks its whole trace for unknown outputs, codes out of range, \|A − 4S\| of 2.5 or more
while locked (with the history filled where RELOCK ends), S moving by more than one code other than at a
RESTORE or the end of acquisition, and a flag raised while Dm − T lies more than three of the band's largest
fine steps from the threshold or the rising strobe more than 5 ps from T/4.

``make logic-cases`` runs the ``logic_blocks`` bench at the three corners at once and writes the case files
with ``tests/gen_logic_cases.py``. The bench measures every band with its own line run and interpolator
run at 3.2 GHz, and the detector at the corner. Each case file records its run, the revision and a sha256
over the path, length and contents of every file the data are made from (the cells in ``cells/*.sp``, the
decks in ``benches/model/*.sp``, the table builder in ``strobe_dll/blocks.py``, ``interp.py``,
``detector.py`` and ``line.py``, and the code map in ``strobe_dll/codes.py``). The generator refuses a run
made on other sources, and ``tests/test_logic_cases.py`` fails once any of these files changes, so every
such change must be followed by ``make logic-cases``. The present data come from ``make logic-cases`` at
5794100 (cells hash 13cd7b8d8776, doubled wire loads), whose runs took 997, 1196 and 979 CPU s at tt, ss
and ff.

At tt and ss the band search takes band 0 at every rate of the sweep. At ff it takes bands 3, 2, 2, 1, 1,
1, 1, 1 and 0 from 2.4 to 3.2 GHz, and at 3.1 GHz band 0's block data read 3.93 ps short of T at code 120.
The table gives the sweep's figures from the ``logic`` bench at 8cbd7b0 (model, on the block data above),
which made 3553 checks with no failure. The FAST = 0 relocks follow a CTRL write in the first held update,
so their counts differ by an update or so from the runs before FAST existed.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - largest lock count (updates)
     - ≤ 128
     - 24
     - 24
     - 30
   * - largest relock count, FAST = 0 (updates)
     - ≤ 32
     - 13
     - 12
     - 12
   * - largest FAST relock count after a 2 % step (updates)
     - ≤ 9
     - 7
     - 7
     - 7
   * - largest FAST relock count with no step (updates)
     - ≤ 7
     - 7
     - 7
     - 7
   * - worst rising strobe − T/4 at a flag (ps)
     - ±5
     - +1.80
     - −3.12
     - −3.41
   * - worst falling strobe − T/4 at a flag (ps)
     - none
     - 4.21
     - 5.23
     - 3.59

The largest lock count at ff comes at 2.4 GHz, where the search runs through all four bands. At ss the
falling edge is more than 5 ps late at one of the 81 flags, at 2.6 GHz after the +2 % step with FAST = 0;
on the block data before the interpolator's split tails it was late at seven of 36 flags, by up to 6.45 ps.

Lock and relock on transistors
------------------------------

Two benches outside CI run the whole macro on transistors at tt and 3.2 GHz: ``dll_analog`` (1846 devices,
every analog block) with the logic cosimulated in Icarus through ``d_cosim``, as in the loop bench's
transistor run (``strobe_dll/whole_loop.py``). ``make`` runs ``whole_lock`` from reset release with nothing
written, through the band search, the zero check, the coarse and fine searches and tracking, to the lock flag
and four updates beyond. ``make relock`` runs ``whole_relock``. It writes the model's lock codes through
RESTORE at the first update and runs to the lock flag, holds it for two updates and then asserts ``stby`` for
eight. CTRL keeps its reset value, so FAST = 1 and the exit relocks through RELOCK. In the WCK low phase in
which ``stby`` is released, the WCK source steps by +2 %, and the run goes on to the new flag and four updates
beyond. The source is replaced a quarter period before its next rising edge, with its delay set to that edge,
so no WCK pulse is cut short.

Each bench first measures the blocks at the corner and rate as the loop bench does and runs the model's
lock from reset and FAST relock after +2 % on them, so the transistor run is recorded beside the model's
counts.
Updates are counted as the model counts them: from the first uclk edge after reset release to the one that
raises the flag, and for the relock from the first uclk edge after the ``stby`` pin falls. Each edge's
strobe delay less T/4 is printed for the update that raised the flag, as the model gives it, and as a mean
over the updates after the flag. The table gives the former.

The figures below come from ``whole_lock`` at 73caa4b and ``whole_relock`` at 4c9aba0 (FAST = 1), both
schematic, tt, 3.2 GHz, doubled wire loads. Before FAST existed, ``whole_relock`` at 51bba24 relocked by
tracking in 11 updates (27.0 ns) against the model's 12. The relock bench's first run, on the code of
2741696, stopped after its transistor run because its strobe figure before standby took in the gated
updates. Its figures were read again from the same run's record with ``python -m strobe_dll.whole_loop
--judge`` after the fix, and the bench at 51bba24 ran through and repeated every figure and code exactly.

.. list-table::
   :header-rows: 1

   * - figure
     - transistors
     - model
   * - updates from reset release to the lock flag
     - 25
     - 25
   * - lock time from reset (ns)
     - 62.5
     - 62.5
   * - band, master and slave code at the flag
     - 0, 61, 15
     - 0, 61, 15
   * - rising / falling strobe − T/4 at the flag (ps)
     - +0.78 / +3.03
     - +0.38 / +2.67
   * - updates from the RESTORE write to the flag
     - 6
     -
   * - updates from the ``stby`` release to the new flag, after +2 %, FAST = 1
     - 7
     - 7
   * - relock time (ns)
     - 17.2
     - 17.2
   * - master codes from the kept code to the new flag (edges 3 to 7)
     - 60, 56, 58, 57, 56
     - 61, 57, 55, 56, 57
   * - master and slave code at the new flag
     - 56, 14
     - 57, 14
   * - rising / falling strobe − T/4 at the new flag (ps)
     - +0.10 / +2.28
     - −0.38 / +1.94
   * - CPU of the transistor run, and of the bench with its block measurement and model runs
     - 3113 s and 3516 s (lock), 3252 s and 3661 s (relock)
     - 16 s and 13 s (model runs)

The model's acquisition decisions take the tracking table plus the launch offset, the delay a single gated
edge gains after the line has idled for an update (+1.66 ps at tt, 3.2 GHz, from the block measurement's
launch deck at code 60). With it the transistor loop went through exactly the model's master codes in every
update: the band search at code 120 in band 0, the zero check, the coarse search (64, 32, 48, 56) and the
fine search (60, 58, 59), then tracking to the 60/61 dither and the flag in update 25 in both. Before the
offset the model's fine search went up at code 60 (table −0.72 ps, transistors +0.76 ps) and its lock came
one update earlier (failure note on the model's acquisition launch). In tracking the transistor loop's
Dm − T at the detector's pins agrees with the model's table within 0.03 ps (−0.70 and +1.04 ps against
−0.72 and +1.06 ps), and within 0.13 ps after the 2 % step. The
transistor run kept code 60, where the model kept 61, because the RESTORE start left its dither one code
lower at the standby request, so both searches ended one code apart around the same crossing. Over edges
4 to 7 S stepped 14, 15, 14, 14 on transistors, following round(M/4) one code an update as the search
passed 58, and 14 throughout in the model. Both flags rose at edge 7 with S at round(M/4).

.. image:: plots/lock_transient_tt_0p70v_25c.png

.. image:: plots/relock_transient_tt_0p70v_25c.png

Wire loads
----------

Nothing analog is drawn on ASAP7, so the layout step of strobe_dll doubles the wire loads. Every local net
of every cell, and every bench net that stands for a net of the IP, carries wire_factor·cwire to ground,
0.15 fF with the estimated loads and 0.30 fF at the layout step. Every corner of the sign-off sets
wire_factor = 2. The loads that stand for real pins (the 20 fF strobe load and the replica loads) do not
scale with wire_factor, and they spread with cscale as every capacitor does. ``make wire-loads`` runs every
row's bench at every corner with wire_factor = 1 and 2 and writes the table under Both wire loads below.

The doubled loads slowed the blocks built of one-fin devices most, and three were resized for them. Each
change has a failure note with its runs.

.. list-table::
   :header-rows: 1

   * - block
     - with the doubled loads on the earlier cells
     - change
   * - ``div8``
     - outputs 30 to 45 % later at ss and ``div8_at_4ghz`` missed. sel reached the detector 10 ps before
       its retiming edge, so every acquisition decision came a cycle late, and the loop bench's transistor
       run at ss did not turn within its six updates
     - wider clock buffers, two-fin counter, decode and output stages, and the late input of each stack
       next to the output
   * - ``code_reg``
     - setup plus hold 15.95 ps at ss, because the master's nmos closed well after its pmos
     - faster fall of gated, and a narrower clk pmos in the gated_b NOR, which holds the clock pin's load
   * - ``dcei``, ``strobe_buf``
     - the falling step at the first code of a pair reached 4.07 ps at ss (``dither_jitter`` missed),
       because the common stacks waited for the idle input
     - a keeper gated by the inverted output in place of the stacks, 4.4 fF on y, and one more nmos fin in
       the strobe buffer to keep the falling edge's delay

The faster strobe path costs delay. In the CI run at 2245030 the slave's code-0 path (ins_s) is 74 ps at ss,
over the plan's 68 ps, and the master's shortest delay at ss is 293 ps against the 300 ps row.

Margins
~~~~~~~

Every row at every corner of the CI run at 82d81fa, with the doubled loads of the sign-off:

.. include:: margins.rst

Every row is met apart from the stretch INL row. The random jitter estimate is 0.105 ps at most (ss),
against 0.5 ps. The
smallest margins are the shortest master delay at ss (290.0 ps against 300 ps), the dither at ss
(3.21 ps at 2.4 GHz and 3.16 ps at 3.2 GHz against 4 ps), the interpolator's DNL (0.348 LSB at ss against
0.5), the insertion match at ff (0.64 ps against ±1 ps) and the rising strobe at the lock flag at ss,
3.2 GHz (−3.22 ps against ±5 ps).

Both wire loads
~~~~~~~~~~~~~~~

The table below is the older run at both wire loads, before the model's tables were repaired at the pair
boundaries and before the dummy cells.

.. include:: wire_loads.rst

In that run every row of the table is met at every corner with the doubled loads, apart from the stretch INL
row. The smallest margins there are the rising strobe at the lock flag at ss, 2.4 GHz (−3.99 ps against ±5
ps), the insertion match at ff (0.65 ps against ±1 ps) and the model agreement at ss (16.0 % against 20 %).
Before the interpolator's split tails the falling strobe set the quarter error at ff (4.51 ps); it is now
2.44 ps there, and the rising strobe at the flag, which the row judges, moved from +1.16 to −3.99 ps at ss,
2.4 GHz, while the falling one moved from +5.71 to +3.42 ps.

The model agreement is where the model's master table showed most. In that run the loop bench's transistor
run ramps the master code across the first code of a pair: at ss with the doubled loads from 6 to 9, where
the transistors step 2.60 ps from 7 to 8 and the model's table stepped 3.90 ps (16.0 %), and at tt with the
estimated loads from 70 to 73, where they step 1.20 ps from 71 to 72 and the table 2.60 ps. That case reads
27.2 %, the one entry of the table over 20 %. The table has since been built from each pair's first tap
(failure note on the master table's boundary steps). In the CI run at f8588ea the table steps 2.52 ps from 7
to 8 at ss, and the agreement is 2.0, 4.5 and 6.1 % at tt, ss and ff with the doubled loads. The estimated
loads have not been run on the repaired tables.

The model bench's tables at tt, 2.4 GHz anchor band 0, where its runs lock, and the detector bench brackets
its threshold to 0.04 ps, so the table's 0.30 fF column is also the CI run's.

The tuning curves below were drawn by ``make tuning-curves`` at 162401d, on the interpolator before its
split tails. The line bench puts the master's delays 1.3 to 5.2 ps shorter on the present cells (shortest
and longest delay at each corner). The interpolator's steps at ss come from the interp rows of the table's
run.

.. image:: plots/tuning_curves.png

.. image:: plots/interp_steps_ss.png

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench once with the doubled loads at the crossings of the
specification's ranges: ss at −40 °C, ff at 0.665 V and 110 °C, ss with the passives 20 % light (cscale 0.8,
the strobe load with them) and ff with them 20 % heavy (cscale 1.2). The strobe buffer runs inside the line
and interp benches. These runs are outside CI.

.. include:: crossings.rst

Every row holds at every crossing except the interpolator's INL, a stretch row that is missed at the sign-off
corners too. The smallest margins are the insertion match at ff with heavy passives (0.54 ps against
±1 ps) and the detector's threshold at ss and −40 °C (−2.01 ps against ±3 ps). The table's runs used three
cores beside other runs, which changes no figure.

Planted faults
--------------

CI plants four slips, each by a patch in ``tests/faults`` applied to a copy of the project, and each must
fail its row. A fault reruns only its row's bench at the row's corners, after the rows, so each fault is
aimed at a row with short runs.

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - row
     - runs
   * - ``code_reg_bit1_clear``
     - bit 1 of the slave code register takes the clearing reset, so chain B has no turn bit after reset
     - ``code_reg_reset``
     - ``code_reg`` at every corner
   * - ``dcei_leg3_weight``
     - unit leg 3 of the interpolator takes weight bit w4, so the fine step from weight 4 to 5 doubles
     - ``dither_jitter_ss``
     - ``model`` at ss, 2.4 GHz
   * - ``logic_loss_of_lock_unarmed``
     - loss of lock is not gated by the armed flag
     - ``logic_bench``
     - ``logic`` once
   * - ``master_line_replica_unloaded``
     - the third replica's output is routed without the load that stands for the strobe and the code
       register's clock pin
     - ``insertion_match``
     - ``insertion`` at every corner

``dither_jitter_ss`` is the dither row at ss and 2.4 GHz alone, so the interpolator slip reruns one model run.
In the dither run T drifts across the whole band, and the slave passes codes 1 to 31, so it crosses the
doubled step of every pair. With the slip the model bench at ss, 2.4 GHz gave a dither of 4.70 ps against 4 ps
in the fault run of the CI run at f8588ea, against 3.21 ps without it. Before the master table's repair at the
pair boundaries it gave 4.82 ps (slave codes 1 to 31, 527 CPU s, a patched copy of commit 9813fbb), and at
3.2 GHz 5.39 ps (473 CPU s, a patched copy of commit bd0b727).

With the layout slip the replica path runs faster than the slave's code-0 path, and the insertion bench
gives +4.13, +6.20 and +2.78 ps at tt, ss and ff (27, 30 and 25 CPU s, a patched copy of commit 8122dd9). The
line bench gave the same figures for this slip in the fault runs of the CI run at da7a781, at about 250 CPU s
a corner.

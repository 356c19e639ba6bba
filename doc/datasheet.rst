strobe_dll datasheet
====================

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
weight at the boundary code. Two switched capacitors on each forward node set four bands of t_c.

The interpolator (dcei) is contention-free on both edges. Each of its eight legs pulls the output through
its selected input in series with an arming device, and a retention cell (a C-element on both inputs and
the output) arms the pull-down legs before a rising window and the pull-up legs before a falling one. In a
window only the early input's legs drive, and no leg fights them, so no reset phase is needed.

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
   * - last (M = 128)
     - 16
     - 15
     - 0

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
     - 18
     - coarse cell: forward, turn, turning return and passing return NANDs, two band loads
   * - ``dcell0``
     - wck en_g hold out rti rto rpi rpo en turn b0 b1 vdd vss
     - 28
     - cell 0 with the entry gate wck·en_g + hold
   * - ``dcei``
     - a b w0 … w7 y vdd vss
     - 94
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

The parents ``master_line`` (838 devices), ``slave_line`` (196) and ``dll_analog`` (1558) wire the cells.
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

Logic
-----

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
     - detector decision: fb early, so M rises
   * - preset, preset_m[7:0], preset_band[1:0]
     - in
     - start in tracking from a given code and band at reset release
   * - m_turn[16:0], m_en[16:0], m_w[7:0], band[1:0]
     - out
     - master steering and band
   * - s_d[12:0]
     - out
     - slave turn bits (4:0) and weight (12:5), to ``code_reg``
   * - acq, stby
     - out
     - divider modes (tracking only so far)
   * - locked
     - out
     - four decision reversals within the last 16 updates
   * - m_code[7:0], s_code[5:0]
     - out
     - codes, for observation

The cosimulation wrapper ``dll_cosim`` packs these into one input vector (14 bits) and one output vector
(74 bits) for ngspice's d_cosim.

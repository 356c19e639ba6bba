`timescale 1ps/1ps

module tb_dll_ctrl;

  localparam int M_TOP = 128;
  localparam int S_TOP = 32;
  localparam int HISTORY = 12;
  localparam int RUN_LIMIT = 16;
  localparam int LOCK_LIMIT = 20;
  localparam int CONFIRM_LIMIT = 8;
  localparam int HALF_PERIOD = 1250;

  localparam int ADDR_CTRL = 0;
  localparam int ADDR_BAND = 1;
  localparam int ADDR_OFFSET = 2;
  localparam int ADDR_LOCK = 3;
  localparam int ADDR_HYST = 4;
  localparam int ADDR_STATUS = 8;
  localparam int ADDR_MCODE = 9;
  localparam int ADDR_SCODE = 10;
  localparam int ADDR_BANDNOW = 11;
  localparam int ADDR_RESTORE = 12;

  localparam int ST_START = 0;
  localparam int ST_BAND = 1;
  localparam int ST_ZERO = 2;
  localparam int ST_COARSE = 3;
  localparam int ST_FINE = 4;
  localparam int ST_TRACK = 5;
  localparam int ST_STANDBY = 6;
  localparam int ST_FAIL = 7;
  localparam int ST_RELOCK = 8;

  logic        uclk = 1'b0;
  logic        rst_n;
  logic        up;
  logic        stby;
  logic        we;
  logic [3:0]  addr;
  logic [7:0]  wdata;
  logic [7:0]  rdata;
  logic [16:0] m_turn;
  logic [16:0] m_en;
  logic [7:0]  m_w;
  logic [1:0]  band;
  logic [12:0] s_d;
  logic        acq;
  logic        gates_off;
  logic        locked;
  logic        cal_fail;
  logic [7:0]  m_code;
  logic [5:0]  s_code;

  logic [7:0]  master_code;
  logic [16:0] master_turn;
  logic [16:0] master_en;
  logic [7:0]  master_w;
  logic [5:0]  slave_code;
  logic [4:0]  slave_turn;
  logic [4:0]  slave_en;
  logic [7:0]  slave_w;

  logic [41:0] master_table [0:M_TOP];
  logic [17:0] slave_table [0:S_TOP];

  int checks = 0;
  int failures = 0;

  // ideal master line per band (ps)
  bit  closed = 1'b0;
  real period;
  real insertion [4];
  real step [4];

  // divider modes of the update before
  logic       early_acq = 1'b0;
  logic       early_gates = 1'b0;
  logic [7:0] early_m = '0;
  logic [1:0] early_band = '0;
  int         poisoned = 0;

  // writes seen at the last rising edge
  bit         edge_restore;
  bit         edge_restart;
  int         edge_wdata;
  int         edge_addr;

  // monitor state
  bit         monitor_on = 1'b0;
  int         updates;
  int         prev_state;
  int         prev_m;
  int         prev_s;
  int         prev_band;
  bit         prev_locked;
  bit         prev_cal_fail;
  bit         prev_wanted;
  bit         prev_fast;
  int         hyst_used;
  int         reversals_needed;
  int         history [HISTORY];
  bit         mon_decided;
  bit         mon_last_up;
  bit [15:0]  mon_window;
  int         mon_run;
  int         mon_clamp;
  bit         mon_armed;
  bit         mon_resume;
  bit         mon_out_once;
  int         mon_stride;
  bit         mon_agreeing;
  int         mon_confirms;
  int         relock_flags;
  int         relock_handovers;
  int         held;
  int         start_update;
  int         track_update;
  int         lock_update;
  int         fail_update;
  int         guard_blocked;
  int         restarts;
  int         s_moves_up = 0;
  int         s_moves_down = 0;

  dll_ctrl dut (
    .uclk      (uclk),
    .rst_n     (rst_n),
    .up        (up),
    .stby      (stby),
    .we        (we),
    .addr      (addr),
    .wdata     (wdata),
    .rdata     (rdata),
    .m_turn    (m_turn),
    .m_en      (m_en),
    .m_w       (m_w),
    .band      (band),
    .s_d       (s_d),
    .acq       (acq),
    .gates_off (gates_off),
    .locked    (locked),
    .cal_fail  (cal_fail),
    .m_code    (m_code),
    .s_code    (s_code)
  );

  dll_code_map #(.CELLS(17)) master_map (
    .code (master_code),
    .turn (master_turn),
    .en   (master_en),
    .w    (master_w)
  );

  dll_code_map #(.CELLS(5)) slave_map (
    .code (slave_code),
    .turn (slave_turn),
    .en   (slave_en),
    .w    (slave_w)
  );

  always #HALF_PERIOD uclk = ~uclk;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, message);
    end
  endtask

  function automatic real master_delay(input int line_band, input int code);
    return insertion[line_band] + step[line_band] * code;
  endfunction

  // Tracking compares fb with the nearest reference edge, so a delay beyond T/2 of T reads a wrong period.
  function automatic bit tracking_up(input real delay);
    return delay - period * $floor(delay / period + 0.5) < 0.0;
  endfunction

  // detector and divider
  // The acquisition sample (cycle 2) follows the mode of cycles 0 to 3, set at the edge before, and the
  // tracking sample (cycle 6) the mode of cycles 4 to 7. A launch one cycle after a code change is
  // inverted, so that a search using it ends on a wrong code.
  always @(negedge uclk) begin
    logic sample;
    real  delay;

    if (closed) begin
      sample = up;
      delay = master_delay(band, m_code);
      if (early_acq && !early_gates) begin
        sample = delay <= period;
        if (m_code != early_m || band != early_band) begin
          sample = !sample;
          poisoned++;
        end
      end
      if (!acq && !gates_off)
        sample = tracking_up(delay);
      up <= sample;
    end
    early_acq <= acq;
    early_gates <= gates_off;
    early_m <= m_code;
    early_band <= band;
  end

  always @(posedge uclk) begin
    edge_restore = rst_n === 1'b1 && we === 1'b1 && addr >= ADDR_RESTORE;
    edge_restart = rst_n === 1'b1 && we === 1'b1 && addr == ADDR_CTRL && wdata[0];
    edge_wdata = wdata;
    edge_addr = addr;
  end

  // Icarus 13 can report a known concatenation as unknown through $isunknown, so test with an xor reduction.
  function automatic bit outputs_known();
    return (^{rdata, m_turn, m_en, m_w, band, s_d, acq, gates_off, locked, cal_fail, m_code, s_code}) !== 1'bx;
  endfunction

  function automatic bit master_map_matches(input int code);
    return {m_turn, m_en, m_w} === master_table[code];
  endfunction

  function automatic bit slave_map_matches(input int code);
    return s_d === {slave_table[code][7:0], slave_table[code][17:13]};
  endfunction

  function automatic bit searching(input int state);
    return state == ST_BAND || state == ST_ZERO || state == ST_COARSE || state == ST_FINE;
  endfunction

  function automatic int first_state();
    return dut.force_band ? ST_ZERO : ST_BAND;
  endfunction

  function automatic int first_code();
    return dut.force_band ? 0 : M_TOP - dut.band_offset;
  endfunction

  function automatic int first_band();
    return dut.force_band ? dut.forced_band : 0;
  endfunction

  function automatic int history_sum();
    int sum = 0;
    for (int k = 0; k < HISTORY; k++)
      sum += history[k];
    return sum;
  endfunction

  task automatic load_history(input int code);
    for (int k = 0; k < HISTORY; k++)
      history[k] = code;
  endtask

  task automatic clear_decisions();
    mon_decided = 1'b0;
    mon_window = '0;
    mon_run = 0;
    mon_clamp = 0;
  endtask

  task automatic check_reset_values(input string when);
    check(outputs_known(), {"unknown output ", when});
    check(m_code === 8'd0 && s_code === 6'd0 && band === 2'd0, {"codes not cleared ", when});
    check(locked === 1'b0 && acq === 1'b0 && gates_off === 1'b0 && cal_fail === 1'b0, {"status not cleared ", when});
    check(master_map_matches(0) && slave_map_matches(0), {"steering is not code 0 ", when});
  endtask

  // tracking reference
  task automatic track_update_check(input int state);
    int  expected_m;
    int  expected_s;
    int  sum;
    int  error;
    int  count;
    bit  reversal;
    bit  pushed;
    bit  out_of_range;
    bit  lost;
    bit  lock_ok;
    bit  settled;

    expected_m = up ? ((prev_m == M_TOP) ? M_TOP : prev_m + 1) : ((prev_m == 0) ? 0 : prev_m - 1);
    pushed = up ? prev_m == M_TOP : prev_m == 0;
    reversal = mon_decided && up != mon_last_up;
    mon_window = {mon_window[14:0], reversal};
    count = $countones(mon_window);
    mon_run = (mon_decided && up == mon_last_up) ? ((mon_run == RUN_LIMIT) ? RUN_LIMIT : mon_run + 1) : 1;
    mon_clamp = pushed ? ((mon_clamp == RUN_LIMIT) ? RUN_LIMIT : mon_clamp + 1) : 0;
    mon_decided = 1'b1;
    mon_last_up = up;
    out_of_range = mon_clamp == RUN_LIMIT;
    lost = mon_armed && mon_run == RUN_LIMIT;

    if (out_of_range && mon_out_once) begin
      check(state == ST_FAIL && cal_fail === 1'b1 && locked === 1'b0,
            $sformatf("second out-of-range run left state %0d, cal_fail %b", state, cal_fail));
      mon_armed = 1'b0;
      fail_update = updates;
    end else if (out_of_range || lost) begin
      check(state == first_state() && m_code == first_code() && band == first_band() && locked === 1'b0,
            $sformatf("no new band search after %s (state %0d, M = %0d)",
                      out_of_range ? "a clamp run" : "16 equal decisions", state, m_code));
      restarts++;
      mon_out_once |= out_of_range;
      mon_armed = 1'b0;
      mon_resume = 1'b0;
    end else begin
      check(state == ST_TRACK, $sformatf("tracking left for state %0d", state));
      check(m_code == expected_m,
            $sformatf("M = %0d after M = %0d and up = %0b, expected %0d", m_code, prev_m, up, expected_m));

      settled = history_sum() - 48 * prev_s < hyst_used && 48 * prev_s - history_sum() < hyst_used;
      for (int k = HISTORY - 1; k > 0; k--)
        history[k] = history[k-1];
      history[0] = m_code;
      sum = history_sum();

      // slave hysteresis, in twelfths of a step
      error = sum - 48 * prev_s;
      expected_s = prev_s;
      if (error >= hyst_used && prev_s < S_TOP)
        expected_s = prev_s + 1;
      else if (error <= -hyst_used && prev_s > 0)
        expected_s = prev_s - 1;
      check(s_code == expected_s,
            $sformatf("S = %0d with 12A = %0d and S = %0d before, expected %0d", s_code, sum, prev_s, expected_s));
      if (s_code != prev_s) begin
        if (settled && hyst_used >= 24 && hyst_used <= 60)
          check(s_code == (sum + 24) / 48, $sformatf("S moved to %0d, round(A/4) is %0d", s_code, (sum + 24) / 48));
        if (s_code > prev_s)
          s_moves_up++;
        else
          s_moves_down++;
      end

      // reversal rule and slave guard
      error = sum - 48 * s_code;
      lock_ok = count >= reversals_needed && error < hyst_used && -error < hyst_used;
      if (count >= reversals_needed && !lock_ok && !prev_locked)
        guard_blocked++;
      check(locked === (prev_locked || lock_ok),
            $sformatf("locked = %b with %0d reversals and 12A - 48S = %0d", locked, count, error));
      if (lock_ok) begin
        mon_armed = 1'b1;
        mon_resume = 1'b1;
        mon_out_once = 1'b0;
      end
    end
  endtask

  // relock reference
  task automatic relock_update_check(input int state);
    int  expected_m;
    int  target;
    int  expected_s;
    bit  beyond;
    bit  confirmed;
    bit  flag;
    bit  ended;

    if (mon_stride == 0)
      expected_m = up ? ((prev_m == M_TOP) ? M_TOP : prev_m + 1) : ((prev_m == 0) ? 0 : prev_m - 1);
    else
      expected_m = up ? ((prev_m + mon_stride > M_TOP) ? M_TOP : prev_m + mon_stride)
                      : ((prev_m < mon_stride) ? 0 : prev_m - mon_stride);
    target = (expected_m + 2) / 4;
    expected_s = prev_s + (target > prev_s) - (target < prev_s);
    beyond = mon_stride == 1 && mon_agreeing && up == mon_last_up;
    confirmed = expected_s == target && (mon_confirms == 0 || up != mon_last_up);
    flag = mon_stride == 0 && confirmed;
    ended = beyond || flag || (mon_stride == 0 && mon_confirms == CONFIRM_LIMIT - 1);

    check(m_code == expected_m && s_code == expected_s,
          $sformatf("relock with stride %0d from M = %0d, S = %0d and up = %0b gave M = %0d, S = %0d, expected %0d, %0d",
                    mon_stride, prev_m, prev_s, up, m_code, s_code, expected_m, expected_s));
    check(int'(s_code) - prev_s <= 1 && prev_s - int'(s_code) <= 1, $sformatf("S moved from %0d to %0d in one update", prev_s, s_code));
    check(state == (ended ? ST_TRACK : ST_RELOCK) && locked === flag,
          $sformatf("relock with stride %0d, %0d confirms: state %0d, locked = %b, expected state %0d, locked = %b",
                    mon_stride, mon_confirms, state, locked, ended ? ST_TRACK : ST_RELOCK, flag));

    mon_confirms = (mon_stride == 0) ? mon_confirms + 1 : 0;
    mon_agreeing = mon_stride == 4 || (mon_agreeing && up == mon_last_up);
    mon_last_up = up;
    mon_stride = mon_stride / 2;
    if (flag)
      relock_flags++;
    if (beyond)
      relock_handovers++;
    if (state == ST_TRACK) begin
      check(dut.oldest == m_code && dut.steps == 0 && int'(dut.slave_error) == 12 * int'(m_code) - 48 * int'(s_code),
            $sformatf("slave history not filled with M = %0d at the end of the relock", m_code));
      load_history(m_code);
      clear_decisions();
    end
  endtask

  // per-update monitor
  // It runs on the falling edge, so `up` still holds the value sampled at the rising edge before.
  always @(negedge uclk) begin
    if (monitor_on) begin
      int state;
      int expected;

      state = dut.state;
      updates++;
      check(outputs_known(), "unknown output while running");
      check(m_code <= M_TOP && s_code <= S_TOP, $sformatf("code out of range, M = %0d, S = %0d", m_code, s_code));
      check(master_map_matches(m_code), $sformatf("master steering wrong at M = %0d", m_code));
      check(slave_map_matches(s_code), $sformatf("slave steering wrong at S = %0d", s_code));
      check(acq === searching(state) && gates_off === (state == ST_STANDBY),
            $sformatf("acq = %b, gates_off = %b in state %0d", acq, gates_off, state));
      check(!locked || state == ST_TRACK || state == ST_STANDBY, $sformatf("locked in state %0d", state));
      check(state <= ST_RELOCK, $sformatf("unknown state %0d", state));
      check(!cal_fail || state == ST_FAIL || state == ST_STANDBY, $sformatf("cal_fail in state %0d", state));
      if (addr === 4'(ADDR_STATUS))
        check(rdata === {4'(state), 1'b0, gates_off, cal_fail, locked}, $sformatf("STATUS reads %h", rdata));

      if (edge_restore) begin
        expected = (edge_wdata > M_TOP) ? M_TOP : edge_wdata;
        check(state == (prev_wanted ? ST_STANDBY : ST_TRACK) && m_code == expected && band == edge_addr - ADDR_RESTORE,
              $sformatf("RESTORE of %0d in band %0d gave state %0d, M = %0d, band %0d",
                        edge_wdata, edge_addr - ADDR_RESTORE, state, m_code, band));
        check(s_code == (expected + 2) / 4 && locked === 1'b0 && cal_fail === 1'b0,
              $sformatf("RESTORE of %0d gave S = %0d, locked = %b", expected, s_code, locked));
        load_history(m_code);
        clear_decisions();
        mon_armed = 1'b0;
        mon_resume = 1'b1;
        mon_out_once = 1'b0;
      end else if (edge_restart) begin
        check(state == (prev_wanted ? ST_STANDBY : ST_START) && locked === 1'b0 && cal_fail === 1'b0,
              "restart did not clear the sequencer");
        start_update = updates;
        mon_armed = 1'b0;
        mon_resume = 1'b0;
        mon_out_once = 1'b0;
      end else if (prev_state == ST_STANDBY) begin
        if (!searching(state))
          check(m_code == prev_m && s_code == prev_s && band == prev_band, "codes moved in standby");
        if (state != ST_STANDBY) begin
          expected = prev_cal_fail ? ST_FAIL : (mon_armed && prev_fast) ? ST_RELOCK : mon_resume ? ST_TRACK
                     : first_state();
          check(state == expected && locked === 1'b0,
                $sformatf("standby exit to state %0d with locked = %b, expected state %0d", state, locked, expected));
          clear_decisions();
          mon_stride = 4;
          mon_confirms = 0;
        end else begin
          check(locked === prev_locked && cal_fail === prev_cal_fail, "flags changed in standby");
        end
      end else if (state == ST_STANDBY) begin
        check(m_code == prev_m && s_code == prev_s && band == prev_band && locked === prev_locked,
              "standby entry moved a code or the lock flag");
        if (prev_state == ST_RELOCK) begin
          check(dut.oldest == m_code && dut.steps == 0 && int'(dut.slave_error) == 12 * int'(m_code) - 48 * int'(s_code),
                "slave history not filled with M as standby interrupts the relock");
          load_history(m_code);
        end
      end else if (prev_state == ST_RELOCK) begin
        relock_update_check(state);
      end else if (prev_state == ST_TRACK) begin
        track_update_check(state);
      end else if (prev_state == ST_FINE && state == ST_TRACK) begin
        check(s_code == (m_code + 2) / 4, $sformatf("S = %0d at the end of the fine search, M = %0d", s_code, m_code));
        check(dut.oldest == m_code && dut.steps == 0 && dut.slave_error == 12 * $signed(m_code[1:0]),
              "slave history not loaded at the end of the fine search");
        load_history(m_code);
        clear_decisions();
        track_update = updates;
      end

      if (cal_fail && !prev_cal_fail)
        fail_update = updates;
      if (locked && !prev_locked)
        lock_update = updates;

      // searches hold every trial code for two updates
      if (searching(state) && (m_code != prev_m || band != prev_band)) begin
        if (searching(prev_state))
          check(held >= 2, $sformatf("trial code %0d in band %0d held for %0d update", prev_m, prev_band, held));
        held = 1;
      end else begin
        held++;
      end

      prev_state = state;
      prev_m = m_code;
      prev_s = s_code;
      prev_band = band;
      prev_locked = locked;
      prev_cal_fail = cal_fail;
      prev_wanted = dut.standby_wanted;
      prev_fast = dut.fast;
      hyst_used = dut.hysteresis;
      reversals_needed = dut.lock_reversals;
    end
  end

  // Reset is asserted after a falling edge and released before the next rising edge, and a RESTORE
  // write waits on the port for the first rising edge, so the monitor sees the load as update 1.
  task automatic reset_dut(input bit restore, input int start, input int start_band);
    @(negedge uclk);
    #(HALF_PERIOD / 5);
    rst_n = 1'b0;
    monitor_on = 1'b0;
    #1;
    check_reset_values("straight after an asynchronous reset");

    stby = 1'b0;
    up = 1'b0;
    we = restore;
    addr = 4'(ADDR_RESTORE + start_band);
    wdata = 8'(start);
    @(negedge uclk);
    #(HALF_PERIOD / 5);
    check_reset_values("while held in reset");

    updates = 0;
    prev_state = ST_START;
    prev_m = 0;
    prev_s = 0;
    prev_band = 0;
    prev_locked = 1'b0;
    prev_cal_fail = 1'b0;
    prev_wanted = 1'b0;
    prev_fast = 1'b1;
    hyst_used = 30;
    reversals_needed = 4;
    load_history(0);
    clear_decisions();
    mon_armed = 1'b0;
    mon_resume = 1'b0;
    mon_out_once = 1'b0;
    held = 0;
    start_update = 0;
    track_update = 0;
    lock_update = 0;
    fail_update = 0;
    guard_blocked = 0;
    restarts = 0;
    relock_flags = 0;
    relock_handovers = 0;
    rst_n = 1'b1;
    monitor_on = 1'b1;
    @(posedge uclk);
    #1;
    we = 1'b0;
    addr = 4'(ADDR_STATUS);
  endtask

  task automatic write_register(input int address, input int data);
    @(negedge uclk);
    #(HALF_PERIOD / 5);
    we = 1'b1;
    addr = 4'(address);
    wdata = 8'(data);
    @(posedge uclk);
    #1;
    we = 1'b0;
    addr = 4'(ADDR_STATUS);
  endtask

  task automatic next_update();
    @(posedge uclk);
    #1;
  endtask

  task automatic read_register(input int address, output int data);
    addr = 4'(address);
    #1;
    data = rdata;
    addr = 4'(ADDR_STATUS);
    #1;
  endtask

  task automatic wait_state(input int target, input int limit, output int waited);
    waited = -1;
    for (int n = 1; n <= limit && waited < 0; n++) begin
      @(negedge uclk);
      #1;
      if (dut.state == target)
        waited = n;
    end
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = -1;
    for (int n = 1; n <= limit && waited < 0; n++) begin
      @(negedge uclk);
      #1;
      if (locked)
        waited = n;
    end
  endtask

  task automatic uniform_line(input real new_insertion, input real new_step);
    for (int b = 0; b < 4; b++) begin
      insertion[b] = new_insertion;
      step[b] = new_step;
    end
  endtask

  // band factors 1.0, 1.15, 1.3 and 1.5 on the fastest band
  task automatic banded_line(input real new_insertion, input real new_step);
    real factor [4] = '{1.0, 1.15, 1.3, 1.5};
    for (int b = 0; b < 4; b++) begin
      insertion[b] = new_insertion + 4.0 * b;
      step[b] = new_step * factor[b];
    end
  endtask

  function automatic int expected_band(input int offset);
    for (int b = 0; b < 4; b++)
      if (master_delay(b, M_TOP - offset) > period)
        return b;
    return -1;
  endfunction

  // last code that reads Dm <= T, which is where the searches must end
  function automatic int search_code(input int line_band);
    int code = 0;
    while (code < M_TOP - 1 && master_delay(line_band, code + 1) <= period)
      code++;
    return code;
  endfunction

  // first code whose delay is below T in tracking, the lower end of the limit cycle
  function automatic int boundary_code(input int line_band);
    int code = 0;
    while (code < M_TOP && master_delay(line_band, code + 1) < period)
      code++;
    return code;
  endfunction

  task automatic check_dither(input int target, input string label);
    int low = M_TOP;
    int high = 0;
    repeat (32) begin
      @(negedge uclk);
      low = (m_code < low) ? m_code : low;
      high = (m_code > high) ? m_code : high;
      check(locked === 1'b1, {"lock dropped while dithering, ", label});
    end
    check(low == target && high == target + 1,
          $sformatf("%s: M dithers over %0d..%0d, expected %0d..%0d", label, low, high, target, target + 1));
  endtask

  // acquisition from reset
  task automatic acquire_case(input real new_period, input int offset);
    int target_band;
    int target;
    int waited;
    string label;

    period = new_period;
    target_band = expected_band(offset);
    label = $sformatf("T = %.1f ps, offset %0d", period, offset);
    closed = 1'b1;
    reset_dut(1'b0, 0, 0);
    if (offset != 8) begin
      write_register(ADDR_OFFSET, offset);
      write_register(ADDR_CTRL, 1);
    end

    wait_state(ST_TRACK, 40, waited);
    check(waited > 0, {"no tracking after the searches, ", label});
    target = search_code(target_band);
    check(band == target_band && m_code == target,
          $sformatf("%s: searches ended in band %0d at M = %0d, expected band %0d at %0d",
                    label, band, m_code, target_band, target));
    check(master_delay(band, m_code) <= period && master_delay(band, m_code + 1) > period,
          $sformatf("%s: search code %0d is not within one step of T", label, m_code));
    check(track_update - start_update == 2 * target_band + 19,
          $sformatf("%s: tracking began %0d updates after START, expected %0d", label, track_update - start_update,
                    2 * target_band + 19));

    wait_lock(LOCK_LIMIT, waited);
    check(waited > 0, {"no lock after the searches, ", label});
    check_dither(boundary_code(band), label);
    check(restarts == 0 && cal_fail === 1'b0, {"restart or cal_fail during a clean acquisition, ", label});
  endtask

  // tracking from a RESTORE `offset` steps off the limit cycle
  task automatic lock_case(input real new_period, input real new_insertion, input real new_step, input int offset,
                           input int start_band);
    int target;
    int start;
    int waited;
    int limit;

    period = new_period;
    uniform_line(new_insertion, new_step);
    target = boundary_code(start_band);
    start = (offset < 0) ? target + offset : target + 1 + offset;
    limit = (offset < 0 ? -offset : offset) + LOCK_LIMIT - 8;
    closed = 1'b1;
    reset_dut(1'b1, start, start_band);

    wait_lock(2 * limit, waited);
    check(waited > (offset < 0 ? -offset : offset) + 2,
          $sformatf("locked at update %0d from %0d while still slewing to %0d", waited, start, target));
    check(waited > 0 && waited <= limit, $sformatf("lock from %0d to %0d took %0d updates (-1 is never)", start, target, waited));
    check(restarts == 0 && dut.state == ST_TRACK, "a run of equal decisions before lock restarted the search");
    check_dither(target, $sformatf("RESTORE %0d steps off", offset));
  endtask

  task automatic drift_case();
    int moves_up;
    int moves_down;

    uniform_line(200.0, 2.5);
    period = 200.0 + 2.5 * 20.5;
    closed = 1'b1;
    reset_dut(1'b1, 20, 2);
    moves_up = s_moves_up;
    moves_down = s_moves_down;

    // T rises by 90 steps and falls back, a third of a step an update
    repeat (270) begin
      @(posedge uclk);
      period += 2.5 / 3.0;
    end
    repeat (4) @(posedge uclk);
    check(m_code >= 109 && m_code <= 112, $sformatf("M = %0d after the rising drift", m_code));
    repeat (270) begin
      @(posedge uclk);
      period -= 2.5 / 3.0;
    end
    repeat (4) @(posedge uclk);
    check(m_code >= 19 && m_code <= 22, $sformatf("M = %0d after the falling drift", m_code));

    check(s_moves_up - moves_up >= 20 && s_moves_down - moves_down >= 20,
          $sformatf("S moved %0d times up and %0d down", s_moves_up - moves_up, s_moves_down - moves_down));
    check(locked === 1'b1 && restarts == 0, "lock lost over a slow drift");
  endtask

  // Decisions alternate in runs of `run` equal ones, so reversals come `run` updates apart.
  task automatic spacing_case(input int run, input int needed, input bit expect_lock);
    closed = 1'b0;
    reset_dut(1'b1, 64, 0);
    if (needed != 4)
      write_register(ADDR_LOCK, needed);
    for (int n = 0; n < 64; n++) begin
      @(negedge uclk);
      up <= (n / run) % 2 == 0;
    end
    check(locked === expect_lock,
          $sformatf("locked = %b with a reversal every %0d updates and %0d needed", locked, run, needed));
  endtask

  // The slave lags a 40-step ramp by up to 5 steps while HYST is 255. HYST then returns to 30 as the
  // decisions start to alternate, so the reversal rule holds some updates before the slave does.
  task automatic guard_case();
    int waited;

    closed = 1'b0;
    reset_dut(1'b1, 40, 0);
    write_register(ADDR_HYST, 255);
    for (int n = 0; n < 40; n++) begin
      @(negedge uclk);
      up <= 1'b1;
    end
    check(dut.slave_error > 96, $sformatf("12A - 48S = %0d after the ramp", dut.slave_error));
    fork
      write_register(ADDR_HYST, 30);
      for (int n = 0; n < 24; n++) begin
        @(negedge uclk);
        up <= n % 2;
      end
    join
    check(guard_blocked > 0, "the slave guard never held the lock flag back");
    check(locked === 1'b1, "no lock once the slave caught up");
  endtask

  // after lock, T steps by 30 steps and the loop must search again
  task automatic loss_case();
    int waited;
    int target_band;

    banded_line(200.0, 1.3);
    period = 371.0;
    closed = 1'b1;
    reset_dut(1'b0, 0, 0);
    wait_lock(40, waited);
    check(waited > 0, "no lock before the period step");

    period += 30.0 * step[band];
    target_band = expected_band(8);
    wait_state(ST_BAND, 24, waited);
    check(waited >= RUN_LIMIT - 1 && restarts == 1 && locked === 1'b0,
          $sformatf("loss of lock after %0d updates, %0d restarts", waited, restarts));
    wait_lock(50, waited);
    check(waited > 0 && band == target_band, $sformatf("no lock after the new search, band %0d", band));
    check_dither(boundary_code(band), "after loss of lock");
  endtask

  // The forced band is too fast, so tracking reaches the top twice and the second time asserts cal_fail.
  task automatic forced_range_case();
    int waited;
    int value;

    banded_line(200.0, 1.3);
    period = 420.0;
    closed = 1'b1;
    reset_dut(1'b0, 0, 0);
    write_register(ADDR_BAND, 4);
    write_register(ADDR_CTRL, 1);
    wait_state(ST_ZERO, 2, waited);
    check(waited > 0 && band == 0, "forced band: no code-0 check after the restart");
    wait_state(ST_TRACK, 20, waited);
    check(track_update - start_update == 17,
          $sformatf("forced band: tracking began %0d updates after START", track_update - start_update));
    wait_state(ST_FAIL, 120, waited);
    check(waited > 0 && restarts == 1 && cal_fail === 1'b1 && band == 0 && m_code == M_TOP,
          $sformatf("forced band out of range: state %0d, %0d restarts, M = %0d", dut.state, restarts, m_code));
    repeat (4) @(negedge uclk);
    check(dut.state == ST_FAIL && m_code == M_TOP && locked === 1'b0, "FAIL did not hold");
    read_register(ADDR_STATUS, value);
    check(value == (ST_FAIL << 4 | 2), $sformatf("STATUS reads %h in FAIL", value));

    // standby keeps cal_fail and returns to FAIL
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, waited);
    check(waited > 0 && cal_fail === 1'b1, "no standby from FAIL");
    stby = 1'b0;
    wait_state(ST_FAIL, 4, waited);
    check(waited > 0 && cal_fail === 1'b1, "standby exit left FAIL");

    // restart clears cal_fail
    write_register(ADDR_CTRL, 1);
    check(cal_fail === 1'b0, "restart kept cal_fail");
  endtask

  // RESTORE into a band that is too fast: one clamp run, then a new band search finds the right band
  task automatic range_recovery_case();
    int waited;
    int target_band;

    banded_line(200.0, 1.3);
    period = 400.0;
    target_band = expected_band(8);
    closed = 1'b1;
    reset_dut(1'b1, 120, 0);
    wait_state(ST_BAND, 30, waited);
    check(waited == 8 + RUN_LIMIT + 1 && restarts == 1 && m_code == M_TOP - 8,
          $sformatf("clamp run ended after %0d updates, %0d restarts", waited, restarts));
    wait_lock(50, waited);
    check(waited > 0 && band == target_band && cal_fail === 1'b0,
          $sformatf("no lock after the range search, band %0d", band));
  endtask

  // at the bottom clamp the new search finds code 0 too long
  task automatic bottom_clamp_case();
    int waited;

    banded_line(200.0, 1.3);
    period = 190.0;
    closed = 1'b1;
    reset_dut(1'b1, 6, 2);
    wait_state(ST_BAND, 30, waited);
    check(waited == 6 + RUN_LIMIT + 1 && restarts == 1, $sformatf("bottom clamp run ended after %0d updates", waited));
    wait_state(ST_FAIL, 10, waited);
    check(waited > 0 && cal_fail === 1'b1 && band == 0 && m_code == 0, "no cal_fail with code 0 too long");
  endtask

  task automatic fail_case(input real new_period, input int expected_update, input int expected_band,
                           input int expected_m, input string label);
    int waited;

    banded_line(200.0, 1.3);
    period = new_period;
    closed = 1'b1;
    reset_dut(1'b0, 0, 0);
    wait_state(ST_FAIL, 40, waited);
    check(waited > 0 && cal_fail === 1'b1 && locked === 1'b0, {"no cal_fail, ", label});
    check(fail_update == expected_update && band == expected_band && m_code == expected_m,
          $sformatf("%s: FAIL at update %0d in band %0d, M = %0d", label, fail_update, band, m_code));
    repeat (8) @(negedge uclk);
    check(dut.state == ST_FAIL && acq === 1'b0 && gates_off === 1'b0, {"FAIL did not hold, ", label});
  endtask

  // standby after lock with FAST = 0: codes kept, 2 % period step, relock by tracking from the kept codes
  task automatic standby_locked_case();
    int waited;
    int kept_m;
    int kept_s;

    banded_line(200.0, 1.3);
    period = 371.0;
    closed = 1'b1;
    reset_dut(1'b0, 0, 0);
    wait_lock(40, waited);
    write_register(ADDR_CTRL, 0);
    check(dut.fast == 1'b0, "CTRL write of 0 left FAST set");
    check_dither(boundary_code(band), "before standby");

    #(HALF_PERIOD / 3);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, waited);
    check(waited > 0 && gates_off === 1'b1 && acq === 1'b0 && locked === 1'b1, "no standby from the stby pin");
    kept_m = m_code;
    kept_s = s_code;
    period *= 0.98;
    repeat (20) @(negedge uclk);
    check(m_code == kept_m && s_code == kept_s && dut.state == ST_STANDBY, "standby did not hold the codes");

    #(HALF_PERIOD / 3);
    stby = 1'b0;
    wait_state(ST_TRACK, 4, waited);
    check(waited > 0 && m_code == kept_m && locked === 1'b0, "standby exit did not track from the kept codes");
    wait_lock(32, waited);
    check(waited > 0 && restarts == 0, $sformatf("relock after standby and a 2 %% step took %0d updates", waited));
    check_dither(boundary_code(band), "after standby");
  endtask

  // Standby after lock with FAST = 1 and a period step, counted from the first rising edge after stby falls.
  // A step inside the window relocks by the windowed search and its flag, one beyond it by tracking.
  task automatic fast_relock_case(input real new_insertion, input real new_step, input real new_period,
                                  input int start, input int start_band, input real factor, input bit in_window,
                                  input int limit, input string label);
    int waited;
    int relock;
    int kept_m;
    int first_m;

    uniform_line(new_insertion, new_step);
    period = new_period;
    closed = 1'b1;
    reset_dut(1'b1, start, start_band);
    wait_lock(40, waited);
    check(waited > 0 && dut.fast == 1'b1, {"no lock before standby, ", label});
    repeat (8) @(negedge uclk);

    #(HALF_PERIOD / 3);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, waited);
    kept_m = m_code;
    period *= factor;
    repeat (8) @(negedge uclk);

    #(HALF_PERIOD / 3);
    stby = 1'b0;
    wait_state(ST_RELOCK, 4, waited);
    check(waited == 3 && m_code == kept_m && locked === 1'b0,
          $sformatf("%s: RELOCK entered at update %0d from the pin, M = %0d, kept %0d", label, waited, m_code, kept_m));

    // the first decision is the exit update's sample at the kept code
    first_m = tracking_up(master_delay(band, kept_m)) ? kept_m + 4 : kept_m - 4;
    first_m = first_m > M_TOP ? M_TOP : first_m < 0 ? 0 : first_m;
    @(negedge uclk);
    #1;
    check(m_code == first_m, $sformatf("%s: M = %0d at update 4, expected %0d from the exit update's sample",
                                       label, m_code, first_m));

    wait_lock(limit - 4, relock);
    relock = relock > 0 ? relock + 4 : relock;
    check(relock > 0 && restarts == 0 && (in_window ? relock_flags == 1 && relock_handovers == 0
                                                 : relock_flags == 0 && relock_handovers == 1),
          $sformatf("%s: flag at update %0d, %0d relock flags, %0d handovers", label, relock, relock_flags,
                    relock_handovers));
    $display("%s: flag at update %0d", label, relock);
    check_dither(boundary_code(band), {"after the relock, ", label});
  endtask

  // standby during the windowed search, then FAST written during the relock that follows
  task automatic fast_interrupt_case();
    int waited;

    uniform_line(250.0, 2.0);
    period = 416.7;
    closed = 1'b1;
    reset_dut(1'b1, 80, 1);
    wait_lock(40, waited);
    #(HALF_PERIOD / 3);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, waited);
    period *= 0.98;
    repeat (4) @(negedge uclk);
    #(HALF_PERIOD / 3);
    stby = 1'b0;
    wait_state(ST_RELOCK, 4, waited);
    @(negedge uclk);
    #(HALF_PERIOD / 3);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, waited);
    check(waited > 0, "stby during the relock did not enter standby");
    #(HALF_PERIOD / 3);
    stby = 1'b0;
    wait_state(ST_RELOCK, 4, waited);
    check(waited == 3, "no relock after standby within a relock");
    write_register(ADDR_CTRL, 0);
    check(dut.state == ST_RELOCK && dut.fast == 1'b0, "FAST written during the relock stopped it");
    wait_lock(12, waited);
    check(waited > 0 && relock_flags == 1, "no flag from the relock after FAST was cleared");
    #(HALF_PERIOD / 3);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, waited);
    #(HALF_PERIOD / 3);
    stby = 1'b0;
    wait_state(ST_TRACK, 4, waited);
    check(waited == 3, "FAST = 0 did not exit standby to tracking");
    wait_lock(32, waited);
    check(waited > 0, "no lock by tracking with FAST = 0");

    // reset during the relock
    #(HALF_PERIOD / 3);
    stby = 1'b1;
    write_register(ADDR_CTRL, 4);
    wait_state(ST_STANDBY, 4, waited);
    #(HALF_PERIOD / 3);
    stby = 1'b0;
    wait_state(ST_RELOCK, 4, waited);
    @(negedge uclk);
    #(HALF_PERIOD / 5);
    rst_n = 1'b0;
    monitor_on = 1'b0;
    #1;
    check_reset_values("after a reset during the relock");
    check(dut.state == ST_START && dut.fast == 1'b1, "reset during the relock");
  endtask

  // standby from the register during the coarse search: acquisition restarts at the exit
  task automatic standby_search_case();
    int waited;
    int value;

    banded_line(200.0, 1.3);
    period = 400.0;
    closed = 1'b1;
    reset_dut(1'b0, 0, 0);
    wait_state(ST_COARSE, 20, waited);
    write_register(ADDR_CTRL, 2);
    next_update();
    check(dut.state == ST_STANDBY, "no standby from CTRL bit 1");
    read_register(ADDR_CTRL, value);
    check(value == 2, $sformatf("CTRL reads %h with standby requested", value));
    repeat (10) @(negedge uclk);
    write_register(ADDR_CTRL, 0);
    next_update();
    check(dut.state == ST_BAND && band == 0 && m_code == M_TOP - 8, "standby exit before lock did not restart the band search");
    wait_lock(50, waited);
    check(waited > 0 && band == expected_band(8), "no lock after the restarted acquisition");

    // a RESTORE in standby is held until the exit, which then tracks
    write_register(ADDR_CTRL, 2);
    write_register(ADDR_RESTORE + 2, 100);
    check(dut.state == ST_STANDBY && m_code == 100 && band == 2 && locked === 1'b0, "RESTORE in standby");
    write_register(ADDR_CTRL, 0);
    next_update();
    check(dut.state == ST_TRACK && m_code == 100, "no tracking after a RESTORE in standby");
    wait_lock(40, waited);
    check(waited > 0 && band == 2 && restarts == 0, "no lock after the RESTORE in standby");

    // a restart in standby keeps the gates closed and acquires at the exit
    write_register(ADDR_CTRL, 2);
    next_update();
    write_register(ADDR_CTRL, 3);
    check(dut.state == ST_STANDBY && gates_off === 1'b1 && locked === 1'b0, "restart in standby opened the gates");
    write_register(ADDR_CTRL, 0);
    next_update();
    check(dut.state == ST_BAND, "no band search after a restart in standby");
  endtask

  // RESTORE while locked
  task automatic restore_case();
    int waited;
    int target;

    uniform_line(250.0, 2.0);
    period = 416.7;
    target = boundary_code(3);
    closed = 1'b1;
    reset_dut(1'b1, target, 3);
    wait_lock(LOCK_LIMIT, waited);
    write_register(ADDR_RESTORE + 3, target - 6);
    check(m_code == target - 6 && locked === 1'b0 && dut.decided == 1'b0 && dut.reversal_count == 0,
          "RESTORE did not clear the lock and the decisions");
    wait_lock(LOCK_LIMIT, waited);
    check(waited > 6, $sformatf("lock %0d updates after a RESTORE 6 steps off", waited));

    // codes past the top load as 128
    period = 1000.0;
    reset_dut(1'b1, 200, 1);
    check(m_code == M_TOP && s_code == S_TOP, $sformatf("RESTORE of 200 gave M = %0d, S = %0d", m_code, s_code));
  endtask

  task automatic register_case();
    int value;
    int expected [16] = '{4, 0, 8, 4, 30, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

    closed = 1'b0;
    for (int a = 0; a < 16; a++) begin
      read_register(a, value);
      check(value == expected[a], $sformatf("register %0d reads %h in reset", a, value));
    end

    reset_dut(1'b0, 0, 0);
    write_register(ADDR_OFFSET, 8'h5a);
    write_register(ADDR_LOCK, 8'hf7);
    write_register(ADDR_HYST, 8'h3c);
    write_register(ADDR_BAND, 8'hfb);
    write_register(ADDR_CTRL, 8'hfc);
    expected[ADDR_OFFSET] = 8'h5a;
    expected[ADDR_LOCK] = 8'h07;
    expected[ADDR_HYST] = 8'h3c;
    expected[ADDR_BAND] = 8'h03;
    expected[ADDR_CTRL] = 8'h04;
    for (int a = 0; a < 8; a++) begin
      read_register(a, value);
      check(value == expected[a], $sformatf("register %0d reads %h, written %h", a, value, expected[a]));
    end

    // read-only and unused addresses ignore writes
    for (int a = 5; a < 12; a++) begin
      write_register(a, 8'hff);
      read_register(a, value);
      if (a < 8)
        check(value == 0, $sformatf("unused register %0d reads %h", a, value));
    end
    read_register(ADDR_MCODE, value);
    check(value == m_code, "MCODE");
    read_register(ADDR_SCODE, value);
    check(value == s_code, "SCODE");
    read_register(ADDR_BANDNOW, value);
    check(value == band, "BANDNOW");
    for (int a = 0; a < 5; a++) begin
      read_register(a, value);
      check(value == expected[a], $sformatf("register %0d changed by a write elsewhere", a));
    end

    // RESTORE addresses read 0 and load a code and band
    write_register(ADDR_RESTORE + 2, 77);
    read_register(ADDR_RESTORE + 2, value);
    check(value == 0 && m_code == 77 && band == 2, "RESTORE at address 14");
    read_register(ADDR_MCODE, value);
    check(value == 77, "MCODE after RESTORE");
    read_register(ADDR_SCODE, value);
    check(value == 19, "SCODE after RESTORE");
    read_register(ADDR_BANDNOW, value);
    check(value == 2, "BANDNOW after RESTORE");

    // restart reads 0 and clears the sequencer back to the band search
    write_register(ADDR_BAND, 0);
    write_register(ADDR_OFFSET, 8);
    write_register(ADDR_CTRL, 1);
    read_register(ADDR_CTRL, value);
    check(value == 0 && dut.state == ST_START, "CTRL restart");
    next_update();
    check(dut.state == ST_BAND && m_code == M_TOP - 8 && acq === 1'b1, "no band search after the restart");
  endtask

  task automatic map_sweep();
    for (int code = 0; code <= M_TOP; code++) begin
      master_code = 8'(code);
      #1;
      check({master_turn, master_en, master_w} === master_table[code],
            $sformatf("master map differs from codes.py at code %0d", code));
    end
    for (int code = 0; code <= S_TOP; code++) begin
      slave_code = 6'(code);
      #1;
      check({slave_turn, slave_en, slave_w} === slave_table[code],
            $sformatf("slave map differs from codes.py at code %0d", code));
    end
  endtask

  initial begin
    string cases;

    if (!$value$plusargs("cases=%s", cases))
      cases = "tests/cases";
    $readmemb({cases, "/code_map_master.mem"}, master_table);
    $readmemb({cases, "/code_map_slave.mem"}, slave_table);

    // reset with every input unknown
    // Reset is asserted after time 0 because an x-to-0 step at time 0 can race the flops' first wait.
    up = 1'bx;
    stby = 1'bx;
    we = 1'bx;
    addr = 4'bx;
    wdata = 8'bx;
    #10;
    rst_n = 1'b0;
    repeat (3) begin
      @(negedge uclk);
      check_reset_values("with unknown inputs");
    end
    register_case();

    // code map against strobe_dll/codes.py
    check((^master_table[M_TOP]) !== 1'bx && (^slave_table[S_TOP]) !== 1'bx, "code map tables not loaded");
    map_sweep();

    // acquisition over the range, every band reached
    banded_line(200.0, 1.3);
    for (int k = 0; k < 24; k++)
      acquire_case(300.0 + 6.13 * k, 8);
    acquire_case(381.0, 40);
    acquire_case(358.3, 0);
    check(poisoned > 0, "the stand-in never inverted a launch after a code change");

    // tracking from RESTORE
    lock_case(416.7, 250.0, 2.0, -8, 1);
    lock_case(416.7, 250.0, 2.0, 8, 3);
    lock_case(312.5, 201.0, 1.5, -8, 0);
    lock_case(312.5, 201.0, 1.5, 8, 2);
    lock_case(380.0, 220.0, 2.0, -24, 1);
    lock_case(380.0, 220.0, 2.0, 24, 2);

    // lock window and slave guard
    spacing_case(4, 4, 1'b1);
    spacing_case(6, 4, 1'b0);
    spacing_case(4, 5, 1'b0);
    spacing_case(3, 5, 1'b1);
    guard_case();

    // slave hysteresis over a slow drift
    drift_case();

    // loss of lock, clamps and cal_fail
    loss_case();
    forced_range_case();
    range_recovery_case();
    bottom_clamp_case();
    fail_case(460.0, 9, 3, M_TOP - 8, "no band reaches T");
    fail_case(190.0, 5, 0, 0, "code 0 too long");

    // standby and RESTORE
    standby_locked_case();
    fast_relock_case(250.0, 2.0, 416.7, 83, 1, 1.0, 1'b1, 7, "FAST relock with no step");
    fast_relock_case(250.0, 2.0, 416.7, 83, 1, 1.02, 1'b1, 9, "FAST relock after -2 %");
    fast_relock_case(250.0, 2.0, 416.7, 83, 1, 0.98, 1'b1, 9, "FAST relock after +2 %");
    fast_relock_case(250.0, 2.0, 416.7, 83, 1, 1.05, 1'b0, 40, "FAST relock after -5 %");
    fast_relock_case(250.0, 2.0, 416.7, 83, 1, 0.95, 1'b0, 40, "FAST relock after +5 %");
    fast_relock_case(250.0, 2.0, 501.0, 126, 2, 505.2 / 501.0, 1'b1, 9, "FAST relock window at code 128");
    fast_relock_case(250.0, 2.0, 255.0, 3, 0, 250.8 / 255.0, 1'b1, 9, "FAST relock window at code 0");
    fast_interrupt_case();
    standby_search_case();
    restore_case();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #40_000_000;
    $display("FAIL: bench timed out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

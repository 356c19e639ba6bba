`timescale 1ps/1ps

module tb_dll_ctrl;

  localparam int M_TOP = 128;
  localparam int S_TOP = 32;
  localparam int HISTORY = 12;
  localparam int LOCK_LIMIT = 20;
  localparam int HALF_PERIOD = 1250;

  logic        uclk = 1'b0;
  logic        rst_n;
  logic        up;
  logic        stby;
  logic        we;
  logic [3:0]  addr;
  logic [7:0]  wdata;
  logic [7:0]  rdata;
  logic        preset;
  logic [7:0]  preset_m;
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

  // behavioural master path (ps)
  bit  closed = 1'b0;
  real period;
  real insertion;
  real step;

  // monitor state
  bit         monitor_on = 1'b0;
  int         updates;
  int         expected_band;
  int         history [HISTORY];
  int         last_m;
  int         last_s;
  int         s_moves_up = 0;
  int         s_moves_down = 0;
  bit         decided;
  bit         last_up;
  bit [15:0]  reversals;
  bit         expect_locked;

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

  // bang-bang detector on the behavioural delay
  always @(negedge uclk)
    if (closed)
      up <= insertion + step * m_code < period;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, message);
    end
  endtask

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

  function automatic int boundary_code();
    int code = 0;
    while (code < M_TOP && insertion + step * (code + 1) < period)
      code++;
    return code;
  endfunction

  task automatic check_reset_values(input string when);
    check(outputs_known(), {"unknown output ", when});
    check(m_code === 8'd0 && s_code === 6'd0 && band === 2'd0, {"codes not cleared ", when});
    check(locked === 1'b0 && acq === 1'b0 && gates_off === 1'b0 && cal_fail === 1'b0, {"status not cleared ", when});
    check(master_map_matches(0) && slave_map_matches(0), {"steering is not code 0 ", when});
  endtask

  // per-update monitor
  // It runs on the falling edge, so `up` still holds the value sampled at the rising edge before.
  always @(negedge uclk) begin
    if (monitor_on) begin
      int sum;
      int slave;
      int count;
      int expected_m;

      updates++;
      check(outputs_known(), "unknown output while running");
      check(acq === 1'b0 && gates_off === 1'b0, "acq or gates_off asserted in tracking");
      check(m_code <= M_TOP && s_code <= S_TOP, $sformatf("code out of range, M = %0d, S = %0d", m_code, s_code));
      check(master_map_matches(m_code), $sformatf("master steering wrong at M = %0d", m_code));
      check(slave_map_matches(s_code), $sformatf("slave steering wrong at S = %0d", s_code));
      check(band == expected_band, $sformatf("band %0d, expected %0d", band, expected_band));

      if (updates == 1) begin
        expected_m = preset ? ((preset_m > M_TOP) ? M_TOP : preset_m) : 0;
        check(m_code == expected_m, $sformatf("M = %0d after reset, expected %0d", m_code, expected_m));
        check(s_code == (expected_m + 2) / 4, $sformatf("S = %0d after reset for M = %0d", s_code, expected_m));
        check(locked === 1'b0, "locked right after reset");
        for (int k = 0; k < HISTORY; k++)
          history[k] = m_code;
        decided = 1'b0;
        reversals = '0;
        expect_locked = 1'b0;
      end else begin
        if (up)
          expected_m = (last_m == M_TOP) ? M_TOP : last_m + 1;
        else
          expected_m = (last_m == 0) ? 0 : last_m - 1;
        check(m_code == expected_m,
              $sformatf("M = %0d after M = %0d and up = %0b, expected %0d", m_code, last_m, up, expected_m));

        for (int k = HISTORY - 1; k > 0; k--)
          history[k] = history[k-1];
        history[0] = m_code;
        sum = 0;
        for (int k = 0; k < HISTORY; k++)
          sum += history[k];
        slave = s_code;

        // hysteresis bound |A - 4S| < 2.5 and rounding, scaled by 12
        check(sum - 48 * slave < 30 && 48 * slave - sum < 30,
              $sformatf("S = %0d is 2.5 steps or more from A = %0d/12", slave, sum));
        if (slave != last_s) begin
          check(slave == (sum + 24) / 48, $sformatf("S moved to %0d, round(A/4) is %0d", slave, (sum + 24) / 48));
          if (slave > last_s)
            s_moves_up++;
          else
            s_moves_down++;
        end

        // four reversals within 16 updates
        reversals = {reversals[14:0], decided && (up != last_up)};
        decided = 1'b1;
        last_up = up;
        count = 0;
        for (int k = 0; k < 16; k++)
          count += reversals[k];
        expect_locked |= count >= 4;
        check(locked === expect_locked, $sformatf("locked = %b with %0d reversals in the window", locked, count));
      end

      last_m = m_code;
      last_s = s_code;
    end
  end

  // Reset is asserted after a falling edge and released before the next rising edge, and a RESTORE
  // write waits on the port for the first rising edge, so the monitor sees the load as update 1.
  task automatic restart(input bit use_preset, input int start, input int start_band);
    @(negedge uclk);
    #(HALF_PERIOD / 5);
    rst_n = 1'b0;
    monitor_on = 1'b0;
    #1;
    check_reset_values("straight after an asynchronous reset");

    stby = 1'b0;
    preset = use_preset;
    preset_m = 8'(start);
    we = use_preset;
    addr = 4'(12 + start_band);
    wdata = 8'(start);
    expected_band = use_preset ? start_band : 0;
    @(negedge uclk);
    #(HALF_PERIOD / 5);
    check_reset_values("while held in reset");
    updates = 0;
    rst_n = 1'b1;
    monitor_on = 1'b1;
    @(posedge uclk);
    #1;
    we = 1'b0;
  endtask

  task automatic lock_case(input real new_period, input real new_insertion, input real new_step, input int offset,
                           input int start_band);
    int target;
    int start;
    int lock_at;
    int low;
    int high;

    period = new_period;
    insertion = new_insertion;
    step = new_step;
    target = boundary_code();
    start = (offset < 0) ? target + offset : target + 1 + offset;
    restart(1'b1, start, start_band);

    // lock
    lock_at = 0;
    for (int n = 1; n <= 2 * LOCK_LIMIT && lock_at == 0; n++) begin
      @(negedge uclk);
      if (locked)
        lock_at = n;
    end
    check(lock_at > (offset < 0 ? -offset : offset) + 2,
          $sformatf("locked at update %0d from %0d while still slewing to %0d", lock_at, start, target));
    check(lock_at > 0 && lock_at <= LOCK_LIMIT,
          $sformatf("lock from %0d to %0d took %0d updates (0 is never)", start, target, lock_at));

    // dither
    low = M_TOP;
    high = 0;
    repeat (32) begin
      @(negedge uclk);
      low = (m_code < low) ? m_code : low;
      high = (m_code > high) ? m_code : high;
      check(locked === 1'b1, "lock dropped while dithering");
    end
    check(low == target && high == target + 1,
          $sformatf("M dithers over %0d..%0d, expected %0d..%0d", low, high, target, target + 1));
  endtask

  task automatic drift_case();
    int moves_up;
    int moves_down;

    insertion = 200.0;
    step = 2.5;
    period = insertion + step * 20.5;
    restart(1'b1, 20, 2);
    moves_up = s_moves_up;
    moves_down = s_moves_down;

    // T rises by 90 steps and falls back, a third of a step an update
    repeat (270) begin
      @(posedge uclk);
      period += step / 3.0;
    end
    repeat (4) @(posedge uclk);
    check(m_code >= 109 && m_code <= 112, $sformatf("M = %0d after the rising drift", m_code));
    repeat (270) begin
      @(posedge uclk);
      period -= step / 3.0;
    end
    repeat (4) @(posedge uclk);
    check(m_code >= 19 && m_code <= 22, $sformatf("M = %0d after the falling drift", m_code));

    check(s_moves_up - moves_up >= 20 && s_moves_down - moves_down >= 20,
          $sformatf("S moved %0d times up and %0d down", s_moves_up - moves_up, s_moves_down - moves_down));
  endtask

  // Decisions alternate in runs of `run` equal ones, so reversals come `run` updates apart.
  task automatic spacing_case(input int run, input bit expect_lock);
    closed = 1'b0;
    restart(1'b1, 64, 0);
    for (int n = 0; n < 64; n++) begin
      @(negedge uclk);
      up <= (n / run) % 2 == 0;
    end
    check(locked === expect_lock, $sformatf("locked = %b with a reversal every %0d updates", locked, run));
    closed = 1'b1;
  endtask

  task automatic clamp_case(input int start, input real new_period, input int expected_m, input int expected_s);
    insertion = 200.0;
    step = 2.0;
    period = new_period;
    restart(1'b1, start, 1);
    repeat (30) @(negedge uclk);
    check(m_code == expected_m && s_code == expected_s,
          $sformatf("M = %0d, S = %0d at a clamp, expected %0d, %0d", m_code, s_code, expected_m, expected_s));
    check(locked === 1'b0, "locked while held at a clamp");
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

    // code map against strobe_dll/codes.py
    check((^master_table[M_TOP]) !== 1'bx && (^slave_table[S_TOP]) !== 1'bx, "code map tables not loaded");
    map_sweep();

    // lock from a preset 8 steps off
    closed = 1'b1;
    lock_case(416.7, 250.0, 2.0, -8, 1);
    lock_case(416.7, 250.0, 2.0, 8, 3);
    lock_case(312.5, 201.0, 1.5, -8, 0);
    lock_case(312.5, 201.0, 1.5, 8, 2);

    // lock window
    spacing_case(4, 1'b1);
    spacing_case(6, 1'b0);

    // slave hysteresis over a slow drift
    drift_case();

    // clamps and preset range
    clamp_case(120, 1000.0, M_TOP, S_TOP);
    clamp_case(6, 150.0, 0, 0);
    clamp_case(200, 1000.0, M_TOP, S_TOP);

    // plain reset tracks up from code 0
    period = 250.0 + 2.0 * 10.5;
    insertion = 250.0;
    step = 2.0;
    restart(1'b0, 77, 3);
    repeat (LOCK_LIMIT) @(negedge uclk);
    check(locked === 1'b1 && (m_code == 10 || m_code == 11),
          $sformatf("no lock from a plain reset, M = %0d", m_code));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20_000_000;
    $display("FAIL: bench timed out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

module dll_ctrl (
  input  logic        uclk,
  input  logic        rst_n,
  input  logic        up,
  input  logic        stby,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  output logic [16:0] m_turn,
  output logic [16:0] m_en,
  output logic [7:0]  m_w,
  output logic [1:0]  band,
  output logic [12:0] s_d,
  output logic        acq,
  output logic        gates_off,
  output logic        locked,
  output logic        cal_fail,
  output logic [7:0]  m_code,
  output logic [5:0]  s_code
);

  localparam int M_TOP = 128;
  localparam int S_TOP = 32;
  localparam int HISTORY = 12;
  localparam int WINDOW = 16;
  localparam int RUN_LIMIT = 16;
  localparam int CONFIRM_LIMIT = 8;

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_BAND    = 4'd1;
  localparam logic [3:0] ADDR_OFFSET  = 4'd2;
  localparam logic [3:0] ADDR_LOCK    = 4'd3;
  localparam logic [3:0] ADDR_HYST    = 4'd4;
  localparam logic [3:0] ADDR_STATUS  = 4'd8;
  localparam logic [3:0] ADDR_MCODE   = 4'd9;
  localparam logic [3:0] ADDR_SCODE   = 4'd10;
  localparam logic [3:0] ADDR_BANDNOW = 4'd11;

  typedef enum logic [3:0] {
    START   = 4'd0,
    BAND    = 4'd1,
    ZERO    = 4'd2,
    COARSE  = 4'd3,
    FINE    = 4'd4,
    TRACK   = 4'd5,
    STANDBY = 4'd6,
    FAIL    = 4'd7,
    RELOCK  = 4'd8
  } state_t;

  state_t                  state;

  // control registers
  logic                    standby_request;
  logic                    fast;
  logic [1:0]              forced_band;
  logic                    force_band;
  logic [7:0]              band_offset;
  logic [3:0]              lock_reversals;
  logic [7:0]              hysteresis;

  // writes with side effects
  logic                    restart;
  logic                    restore;
  logic [7:0]              restore_m;
  logic [1:0]              restore_band;

  // standby pin synchroniser
  logic                    stby_meta;
  logic                    stby_sync;
  logic                    standby_wanted;

  // searches
  logic                    settled;
  logic [6:0]              probe;
  logic [7:0]              band_code;
  logic [1:0]              first_band;
  logic [7:0]              first_m;
  state_t                  first_state;

  // slave history: oldest master code, the eleven steps since, and 12*A - 48*S
  logic [7:0]              oldest;
  logic [HISTORY-2:0][1:0] steps;
  logic signed [9:0]       slave_error;
  logic [7:0]              shifted_oldest;
  logic signed [10:0]      threshold;

  // tracking decisions
  logic                    last_up;
  logic                    decided;
  logic [WINDOW-1:0]       reversals;
  logic [4:0]              reversal_count;
  logic [4:0]              run;
  logic [4:0]              clamp;

  // windowed relock
  logic [2:0]              stride;
  logic                    agreeing;
  logic [2:0]              confirms;

  // flags
  logic                    armed;
  logic                    resume;
  logic                    out_once;

  typedef struct packed {
    state_t                  state;
    logic [7:0]              m_code;
    logic [1:0]              band;
    logic [5:0]              s_code;
    logic                    settled;
    logic [6:0]              probe;
    logic [7:0]              oldest;
    logic [HISTORY-2:0][1:0] steps;
    logic signed [9:0]       slave_error;
    logic                    last_up;
    logic                    decided;
    logic [WINDOW-1:0]       reversals;
    logic [4:0]              reversal_count;
    logic [4:0]              run;
    logic [4:0]              clamp;
    logic [2:0]              stride;
    logic                    agreeing;
    logic [2:0]              confirms;
    logic                    locked;
    logic                    cal_fail;
    logic                    armed;
    logic                    resume;
    logic                    out_once;
  } next_t;

  next_t                   next;

  logic [4:0]              s_turn;
  logic [7:0]              s_w;

  // register writes
  assign restart       = we && addr == ADDR_CTRL && wdata[0];
  assign restore       = we && addr[3:2] == 2'b11;
  assign restore_m     = (wdata > M_TOP) ? 8'(M_TOP) : wdata;
  assign restore_band  = addr[1:0];

  always_ff @(posedge uclk or negedge rst_n) begin
    if (!rst_n) begin
      standby_request <= 1'b0;
      fast            <= 1'b1;
      forced_band     <= 2'd0;
      force_band      <= 1'b0;
      band_offset     <= 8'd8;
      lock_reversals  <= 4'd4;
      hysteresis      <= 8'd30;
    end else if (we) begin
      case (addr)
        ADDR_CTRL:   {fast, standby_request} <= wdata[2:1];
        ADDR_BAND:   {force_band, forced_band} <= wdata[2:0];
        ADDR_OFFSET: band_offset <= wdata;
        ADDR_LOCK:   lock_reversals <= wdata[3:0];
        ADDR_HYST:   hysteresis <= wdata;
        default: ;
      endcase
    end
  end

  // register reads
  always_comb begin
    case (addr)
      ADDR_CTRL:    rdata = {5'd0, fast, standby_request, 1'b0};
      ADDR_BAND:    rdata = {5'd0, force_band, forced_band};
      ADDR_OFFSET:  rdata = band_offset;
      ADDR_LOCK:    rdata = {4'd0, lock_reversals};
      ADDR_HYST:    rdata = hysteresis;
      ADDR_STATUS:  rdata = {state, 1'b0, gates_off, cal_fail, locked};
      ADDR_MCODE:   rdata = m_code;
      ADDR_SCODE:   rdata = {2'd0, s_code};
      ADDR_BANDNOW: rdata = {6'd0, band};
      default:      rdata = 8'd0;
    endcase
  end

  // standby pin
  always_ff @(posedge uclk or negedge rst_n) begin
    if (!rst_n) begin
      stby_meta <= 1'b0;
      stby_sync <= 1'b0;
    end else begin
      stby_meta <= stby;
      stby_sync <= stby_meta;
    end
  end

  assign standby_wanted = stby_sync || standby_request;

  // search codes and history
  // With the force bit set the band search is skipped and acquisition starts at the code-0 check.
  assign band_code      = (band_offset > M_TOP) ? 8'd0 : 8'(M_TOP - band_offset);
  assign first_band     = force_band ? forced_band : 2'd0;
  assign first_m        = force_band ? 8'd0 : band_code;
  assign first_state    = state_t'(force_band ? ZERO : BAND);
  assign shifted_oldest = oldest + {{6{steps[HISTORY-2][1]}}, steps[HISTORY-2]};
  assign threshold      = $signed({3'b0, hysteresis});

  // next state for either decision
  // up settles about 0.4 ns before the uclk edge, well short of the tracking arithmetic, so the next
  // state is built for both decisions and up only selects between them in front of the registers.
  for (genvar decision = 0; decision < 2; decision++) begin : branch
    localparam logic UP = 1'(decision);

    logic [7:0]              search_m;
    logic                    load;
    logic [7:0]              load_m;
    logic [5:0]              load_s;
    logic signed [9:0]       load_error;
    logic [7:0]              step_m;
    logic [1:0]              step_delta;
    logic [HISTORY-2:0][1:0] shifted_steps;
    logic signed [10:0]      step_error;
    logic [5:0]              step_s;
    logic signed [9:0]       settled_error;
    logic                    reversal;
    logic [WINDOW-1:0]       shifted_reversals;
    logic [4:0]              step_count;
    logic                    same;
    logic                    pushed_out;
    logic [4:0]              step_run;
    logic [4:0]              step_clamp;
    logic                    out_of_range;
    logic                    lost;
    logic                    lock_seen;
    logic [7:0]              reach_m;
    logic [7:0]              relock_m;
    logic [5:0]              relock_target;
    logic [5:0]              ramp_s;
    logic                    beyond;
    logic                    confirmed;
    logic                    fill;
    logic signed [9:0]       relock_error;
    logic signed [9:0]       held_error;
    state_t                  state_next;
    logic [7:0]              m_next;
    logic [1:0]              band_next;
    logic [5:0]              s_next;
    logic                    settled_next;
    logic [6:0]              probe_next;
    logic [7:0]              oldest_next;
    logic [HISTORY-2:0][1:0] steps_next;
    logic signed [9:0]       slave_error_next;
    logic                    last_up_next;
    logic                    decided_next;
    logic [WINDOW-1:0]       reversals_next;
    logic [4:0]              reversal_count_next;
    logic [4:0]              run_next;
    logic [4:0]              clamp_next;
    logic [2:0]              stride_next;
    logic                    agreeing_next;
    logic [2:0]              confirms_next;
    logic                    locked_next;
    logic                    cal_fail_next;
    logic                    armed_next;
    logic                    resume_next;
    logic                    out_once_next;
    next_t                   next;

    assign search_m = (UP ? m_code : m_code & ~{1'b0, probe}) | {2'b0, probe[6:1]};

    // history load
    // 12*M - 48*round(M/4) is 12 times M[1:0] read as a signed number.
    assign load_m     = restore ? restore_m : search_m;
    assign load_s     = 6'((9'(load_m) + 9'd2) >> 2);
    assign load_error = 10'(12 * $signed(load_m[1:0]));

    // bang-bang step
    always_comb begin
      if (UP) begin
        step_m     = (m_code == M_TOP) ? m_code : m_code + 8'd1;
        step_delta = (m_code == M_TOP) ? 2'b00 : 2'b01;
      end else begin
        step_m     = (m_code == 0) ? m_code : m_code - 8'd1;
        step_delta = (m_code == 0) ? 2'b00 : 2'b11;
      end
    end

    assign shifted_steps = {steps[HISTORY-3:0], step_delta};

    // slave hysteresis
    // The error moves by at most 12 an update, so one slave step lands on round(A/4) whenever the
    // threshold is 24 or more.
    assign step_error = 11'(slave_error) + $signed({3'b0, step_m}) - $signed({3'b0, oldest});

    always_comb begin
      step_s        = s_code;
      settled_error = 10'(step_error);
      if (step_error >= threshold && s_code < S_TOP) begin
        step_s        = s_code + 6'd1;
        settled_error = 10'(step_error - 11'sd48);
      end else if (step_error <= -threshold && s_code > 0) begin
        step_s        = s_code - 6'd1;
        settled_error = 10'(step_error + 11'sd48);
      end
    end

    // reversal window and runs
    assign reversal          = decided && (UP != last_up);
    assign shifted_reversals = {reversals[WINDOW-2:0], reversal};
    assign step_count        = reversal_count + 5'(reversal) - 5'(reversals[WINDOW-1]);
    assign same              = decided && (UP == last_up);
    assign step_run          = !same ? 5'd1 : (run == RUN_LIMIT) ? run : run + 5'd1;
    assign pushed_out        = UP ? (m_code == M_TOP) : (m_code == 0);
    assign step_clamp        = !pushed_out ? 5'd0 : (clamp == RUN_LIMIT) ? clamp : clamp + 5'd1;
    assign out_of_range      = step_clamp == RUN_LIMIT;
    assign lost              = armed && step_run == RUN_LIMIT;
    assign lock_seen         = step_count >= 5'(lock_reversals)
                               && settled_error < 10'(threshold) && settled_error > -10'(threshold);

    // windowed search, then single steps once stride is 0
    always_comb begin
      if (UP)
        reach_m = (9'(m_code) + 9'(stride) > 9'(M_TOP)) ? 8'(M_TOP) : m_code + 8'(stride);
      else
        reach_m = (m_code < 8'(stride)) ? 8'd0 : m_code - 8'(stride);
    end

    assign relock_m      = (stride == 0) ? step_m : reach_m;
    assign relock_target = 6'((9'(relock_m) + 9'd2) >> 2);

    // S ramps one code an update, because a jump across a pair boundary moves the weighted input and
    // puts a runt on the strobe
    always_comb begin
      if (relock_target > s_code)
        ramp_s = s_code + 6'd1;
      else if (relock_target < s_code)
        ramp_s = s_code - 6'd1;
      else
        ramp_s = s_code;
    end

    // Three agreeing decisions put the crossing beyond the 4 + 2 + 1 window. Otherwise the codes either
    // side of the last search code were both tried and read opposite ways, which stands for the first
    // reversal at the confirming decision.
    assign beyond    = stride == 3'd1 && agreeing && UP == last_up;
    assign confirmed = ramp_s == relock_target && (confirms == 0 || UP != last_up);

    // history filled with M as the relock ends, with the error of the S actually held
    assign relock_error = 10'(12 * $signed({4'b0, relock_m}) - 48 * $signed({6'b0, ramp_s}));
    assign held_error   = 10'(12 * $signed({4'b0, m_code}) - 48 * $signed({6'b0, s_code}));

    always_comb begin
      state_next          = state;
      m_next              = m_code;
      band_next           = band;
      s_next              = s_code;
      settled_next        = 1'b1;
      probe_next          = probe;
      oldest_next         = oldest;
      steps_next          = steps;
      slave_error_next    = slave_error;
      last_up_next        = last_up;
      decided_next        = decided;
      reversals_next      = reversals;
      reversal_count_next = reversal_count;
      run_next            = run;
      clamp_next          = clamp;
      stride_next         = stride;
      agreeing_next       = agreeing;
      confirms_next       = confirms;
      locked_next         = locked;
      cal_fail_next       = cal_fail;
      armed_next          = armed;
      resume_next         = resume;
      out_once_next       = out_once;
      load                = 1'b0;
      fill                = 1'b0;

      if (restore) begin
        state_next    = state_t'(standby_wanted ? STANDBY : TRACK);
        m_next        = restore_m;
        band_next     = restore_band;
        load          = 1'b1;
        locked_next   = 1'b0;
        cal_fail_next = 1'b0;
        armed_next    = 1'b0;
        resume_next   = 1'b1;
        out_once_next = 1'b0;
      end else if (restart) begin
        state_next    = state_t'(standby_wanted ? STANDBY : START);
        locked_next   = 1'b0;
        cal_fail_next = 1'b0;
        armed_next    = 1'b0;
        resume_next   = 1'b0;
        out_once_next = 1'b0;
      end else if (standby_wanted && state != STANDBY) begin
        state_next = STANDBY;
      end else begin
        case (state)
          START: begin
            state_next   = first_state;
            band_next    = first_band;
            m_next       = first_m;
            settled_next = 1'b0;
          end

          // Every trial code is held for two updates, and only the decision of the second one is used,
          // because the launch of the first follows the code change by one WCK cycle.
          BAND: begin
            if (settled) begin
              settled_next = 1'b0;
              if (!UP) begin
                state_next = ZERO;
                m_next     = 8'd0;
              end else if (band == 2'd3) begin
                state_next    = FAIL;
                cal_fail_next = 1'b1;
              end else begin
                band_next = band + 2'd1;
              end
            end
          end

          ZERO: begin
            if (settled) begin
              settled_next = 1'b0;
              if (!UP) begin
                state_next    = FAIL;
                cal_fail_next = 1'b1;
              end else begin
                state_next = COARSE;
                m_next     = 8'd64;
                probe_next = 7'd64;
              end
            end
          end

          COARSE, FINE: begin
            if (settled) begin
              settled_next = 1'b0;
              m_next       = search_m;
              probe_next   = probe >> 1;
              if (probe == 7'd8)
                state_next = FINE;
              if (probe == 7'd1) begin
                state_next = TRACK;
                load       = 1'b1;
              end
            end
          end

          TRACK: begin
            m_next              = step_m;
            s_next              = step_s;
            oldest_next         = shifted_oldest;
            steps_next          = shifted_steps;
            slave_error_next    = settled_error;
            last_up_next        = UP;
            decided_next        = 1'b1;
            reversals_next      = shifted_reversals;
            reversal_count_next = step_count;
            run_next            = step_run;
            clamp_next          = step_clamp;

            if (out_of_range && out_once) begin
              state_next    = FAIL;
              cal_fail_next = 1'b1;
              locked_next   = 1'b0;
              armed_next    = 1'b0;
            end else if (out_of_range || lost) begin
              state_next    = first_state;
              band_next     = first_band;
              m_next        = first_m;
              settled_next  = 1'b0;
              locked_next   = 1'b0;
              armed_next    = 1'b0;
              resume_next   = 1'b0;
              out_once_next = out_once || out_of_range;
            end else if (lock_seen) begin
              locked_next   = 1'b1;
              armed_next    = 1'b1;
              resume_next   = 1'b1;
              out_once_next = 1'b0;
            end
          end

          RELOCK: begin
            m_next        = relock_m;
            s_next        = ramp_s;
            last_up_next  = UP;
            stride_next   = stride >> 1;
            agreeing_next = (stride == 3'd4) || (agreeing && UP == last_up);

            if (stride == 0) begin
              confirms_next = confirms + 3'd1;
              if (confirmed) begin
                state_next    = TRACK;
                fill          = 1'b1;
                locked_next   = 1'b1;
                out_once_next = 1'b0;
              end else if (confirms == 3'(CONFIRM_LIMIT - 1)) begin
                state_next = TRACK;
                fill       = 1'b1;
              end
            end else begin
              confirms_next = '0;
              if (beyond) begin
                state_next = TRACK;
                fill       = 1'b1;
              end
            end
          end

          STANDBY: begin
            if (!standby_wanted) begin
              locked_next = 1'b0;
              if (cal_fail) begin
                state_next = FAIL;
              end else if (armed && fast) begin
                state_next  = RELOCK;
                stride_next = 3'd4;
              end else if (resume) begin
                state_next = TRACK;
              end else begin
                state_next   = first_state;
                band_next    = first_band;
                m_next       = first_m;
                settled_next = 1'b0;
              end
            end
          end

          default: ;
        endcase
      end

      // history load at RESTORE and at the end of the fine search
      if (load) begin
        s_next           = load_s;
        oldest_next      = load_m;
        steps_next       = '0;
        slave_error_next = load_error;
      end

      // history fill as the relock ends, or at the codes held when standby interrupts it
      if (fill) begin
        oldest_next      = relock_m;
        steps_next       = '0;
        slave_error_next = relock_error;
      end else if (state == RELOCK && state_next == STANDBY && !restore && !restart) begin
        oldest_next      = m_code;
        steps_next       = '0;
        slave_error_next = held_error;
      end

      // fresh decisions whenever tracking starts
      if (restore || (state_next == TRACK && state != TRACK)) begin
        decided_next        = 1'b0;
        reversals_next      = '0;
        reversal_count_next = '0;
        run_next            = '0;
        clamp_next          = '0;
      end
    end

    assign next = {state_next, m_next, band_next, s_next, settled_next, probe_next, oldest_next, steps_next,
                   slave_error_next, last_up_next, decided_next, reversals_next, reversal_count_next, run_next,
                   clamp_next, stride_next, agreeing_next, confirms_next, locked_next, cal_fail_next, armed_next,
                   resume_next, out_once_next};
  end

  assign next = up ? branch[1].next : branch[0].next;

  // registers
  always_ff @(posedge uclk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= START;
      m_code         <= '0;
      band           <= '0;
      s_code         <= '0;
      settled        <= 1'b0;
      probe          <= '0;
      oldest         <= '0;
      steps          <= '0;
      slave_error    <= '0;
      last_up        <= 1'b0;
      decided        <= 1'b0;
      reversals      <= '0;
      reversal_count <= '0;
      run            <= '0;
      clamp          <= '0;
      stride         <= '0;
      agreeing       <= 1'b0;
      confirms       <= '0;
      locked         <= 1'b0;
      cal_fail       <= 1'b0;
      armed          <= 1'b0;
      resume         <= 1'b0;
      out_once       <= 1'b0;
    end else begin
      state          <= next.state;
      m_code         <= next.m_code;
      band           <= next.band;
      s_code         <= next.s_code;
      settled        <= next.settled;
      probe          <= next.probe;
      oldest         <= next.oldest;
      steps          <= next.steps;
      slave_error    <= next.slave_error;
      last_up        <= next.last_up;
      decided        <= next.decided;
      reversals      <= next.reversals;
      reversal_count <= next.reversal_count;
      run            <= next.run;
      clamp          <= next.clamp;
      stride         <= next.stride;
      agreeing       <= next.agreeing;
      confirms       <= next.confirms;
      locked         <= next.locked;
      cal_fail       <= next.cal_fail;
      armed          <= next.armed;
      resume         <= next.resume;
      out_once       <= next.out_once;
    end
  end

  // line codes
  dll_code_map #(.CELLS(17)) master_map (
    .code (m_code),
    .turn (m_turn),
    .en   (m_en),
    .w    (m_w)
  );

  dll_code_map #(.CELLS(5)) slave_map (
    .code (s_code),
    .turn (s_turn),
    .en   (),
    .w    (s_w)
  );

  assign s_d       = {s_w, s_turn};
  assign acq       = (state == BAND) || (state == ZERO) || (state == COARSE) || (state == FINE);
  assign gates_off = state == STANDBY;

endmodule

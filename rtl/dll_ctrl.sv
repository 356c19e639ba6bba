module dll_ctrl (
  input  logic        uclk,
  input  logic        rst_n,
  input  logic        up,
  input  logic        preset,
  input  logic [7:0]  preset_m,
  input  logic [1:0]  preset_band,
  output logic [16:0] m_turn,
  output logic [16:0] m_en,
  output logic [7:0]  m_w,
  output logic [1:0]  band,
  output logic [12:0] s_d,
  output logic        acq,
  output logic        stby,
  output logic        locked,
  output logic [7:0]  m_code,
  output logic [5:0]  s_code
);

  localparam int M_TOP = 128;
  localparam int S_TOP = 32;
  localparam int HISTORY = 12;
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_REVERSALS = 4;

  // The slave moves when the 12-update average is 2.5 steps from 4*S. Both sides are scaled by 12 to
  // compare the running sum against 48*S without a divider.
  localparam int SLAVE_THRESHOLD = 30;

  // Band, coarse, fine and standby have no entry yet, so reset leads straight to tracking.
  typedef enum logic [2:0] {
    START,
    BAND,
    COARSE,
    FINE,
    TRACK,
    STANDBY
  } state_t;

  state_t                       state, state_next;
  logic [7:0]                   m_next;
  logic [1:0]                   band_next;
  logic [5:0]                   s_next;
  logic [HISTORY-1:0][7:0]      history, history_next;
  logic [10:0]                  history_sum, history_sum_next;
  logic                         last_up, last_up_next;
  logic                         decided, decided_next;
  logic [LOCK_WINDOW-1:0]       reversals, reversals_next;
  logic                         locked_next;

  logic [7:0]                   load_m;
  logic [5:0]                   load_s;
  logic [7:0]                   step_m;
  logic [HISTORY-1:0][7:0]      step_history;
  logic [10:0]                  step_sum;
  logic signed [11:0]           slave_offset;
  logic [5:0]                   step_s;
  logic [LOCK_WINDOW-1:0]       step_reversals;
  logic [4:0]                   reversal_count;
  logic [4:0]                   s_turn;
  logic [7:0]                   s_w;

  // preset load
  assign load_m = (preset_m > M_TOP) ? 8'(M_TOP) : preset_m;
  assign load_s = 6'((9'(load_m) + 9'd2) >> 2);

  // bang-bang step
  always_comb begin
    if (up)
      step_m = (m_code == M_TOP) ? m_code : m_code + 8'd1;
    else
      step_m = (m_code == 0) ? m_code : m_code - 8'd1;
  end

  // 12-update history
  assign step_history = {history[HISTORY-2:0], step_m};
  assign step_sum     = history_sum + 11'(step_m) - 11'(history[HISTORY-1]);

  // slave hysteresis
  // A single step of S is exact rounding here, because the sum moves by at most 12 an update.
  assign slave_offset = $signed({1'b0, step_sum}) - $signed(12'(48 * s_code));

  always_comb begin
    step_s = s_code;
    if (slave_offset >= SLAVE_THRESHOLD && s_code < S_TOP)
      step_s = s_code + 6'd1;
    else if (slave_offset <= -SLAVE_THRESHOLD && s_code > 0)
      step_s = s_code - 6'd1;
  end

  // reversal window
  assign step_reversals = {reversals[LOCK_WINDOW-2:0], decided && (up != last_up)};

  always_comb begin
    reversal_count = '0;
    for (int k = 0; k < LOCK_WINDOW; k++)
      reversal_count += 5'(step_reversals[k]);
  end

  // next state
  always_comb begin
    state_next       = state;
    m_next           = m_code;
    band_next        = band;
    s_next           = s_code;
    history_next     = history;
    history_sum_next = history_sum;
    last_up_next     = last_up;
    decided_next     = decided;
    reversals_next   = reversals;
    locked_next      = locked;

    case (state)
      START: begin
        state_next = TRACK;

        // Without a preset, tracking starts from the reset codes (code 0, band 0).
        if (preset) begin
          m_next           = load_m;
          band_next        = preset_band;
          s_next           = load_s;
          history_next     = {HISTORY{load_m}};
          history_sum_next = 11'(HISTORY * load_m);
        end
      end

      TRACK: begin
        m_next           = step_m;
        s_next           = step_s;
        history_next     = step_history;
        history_sum_next = step_sum;
        last_up_next     = up;
        decided_next     = 1'b1;
        reversals_next   = step_reversals;
        locked_next      = locked || (reversal_count >= LOCK_REVERSALS);
      end

      default: ;
    endcase
  end

  // registers
  always_ff @(posedge uclk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= START;
      m_code      <= '0;
      band        <= '0;
      s_code      <= '0;
      history     <= '0;
      history_sum <= '0;
      last_up     <= 1'b0;
      decided     <= 1'b0;
      reversals   <= '0;
      locked      <= 1'b0;
    end else begin
      state       <= state_next;
      m_code      <= m_next;
      band        <= band_next;
      s_code      <= s_next;
      history     <= history_next;
      history_sum <= history_sum_next;
      last_up     <= last_up_next;
      decided     <= decided_next;
      reversals   <= reversals_next;
      locked      <= locked_next;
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

  assign s_d  = {s_w, s_turn};
  assign acq  = (state == BAND) || (state == COARSE) || (state == FINE);
  assign stby = state == STANDBY;

endmodule

`timescale 1ps/1ps

module tb_activity;

  localparam int PERIOD = 2500;
  localparam int UP_DELAY = 2027;
  localparam int RESTORE_BAND = 1;
  localparam int START_CODE = 70;
  localparam int WARM_UP = 64;
  localparam int UPDATES = 512;
  localparam int RAMP = 32;
  localparam real WCK_PERIOD = 312.5;
  localparam real INSERTION = 180.0;
  localparam real STEP = 1.9;

  logic        uclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        up = 1'b0;
  logic        stby = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [7:0]  wdata = '0;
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

  int          update = 0;
  int          window = 0;
  int          tracking = 0;
  int          locked_updates = 0;
  int          slave_moves = 0;
  int          lowest = 255;
  int          highest = 0;
  logic [5:0]  last_s;
  logic [31:0] trace = '0;
  string       vcd;

  dll_ctrl dut (.*);

  always #(PERIOD / 2) uclk = ~uclk;

  // WCK period drifts by one master step every RAMP updates, up for eight steps and back
  function automatic real wck_period(input int n);
    int phase;
    phase = n % (16 * RAMP);
    return WCK_PERIOD + STEP * ((phase < 8 * RAMP) ? phase : 16 * RAMP - phase) / RAMP;
  endfunction

  // ideal detector on an ideal master line, retimed UP_DELAY after the edge that set the code
  always @(posedge uclk) begin
    if (rst_n) begin
      update <= update + 1;
      #UP_DELAY up = INSERTION + STEP * m_code < wck_period(update);
    end
  end

  // the codes a tracking window leaves, after the warm-up
  always @(posedge uclk) begin
    #1;
    if (update > WARM_UP) begin
      window++;
      tracking += !acq && !gates_off;
      locked_updates += locked;
      slave_moves += s_code != last_s;
      lowest = (m_code < lowest) ? m_code : lowest;
      highest = (m_code > highest) ? m_code : highest;
      trace = trace * 31 + {locked, s_code, m_code};
    end
    last_s = s_code;
  end

  initial begin
    repeat (2) @(negedge uclk);
    rst_n = 1'b1;
    we    = 1'b1;
    addr  = 4'(12 + RESTORE_BAND);
    wdata = 8'(START_CODE);
    @(negedge uclk);
    we    = 1'b0;
    addr  = '0;
    wdata = '0;

    wait (update == WARM_UP);
    @(negedge uclk);
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    wait (update == WARM_UP + UPDATES);
    @(negedge uclk);
    $dumpflush;

    $display("window_updates = %0d", window);
    $display("tracking_updates = %0d", tracking);
    $display("locked_updates = %0d", locked_updates);
    $display("slave_moves = %0d", slave_moves);
    $display("master_span = %0d", highest - lowest);
    $display("code_trace = %0d", trace);
    $finish;
  end

endmodule

`timescale 1ps/1ps

module tb_reset;
  logic        uclk = 1'b0;
  logic        rst_n = 1'bx;
  logic        up = 1'bx;
  logic        stby = 1'bx;
  logic        we = 1'bx;
  logic [3:0]  addr = 4'bx;
  logic [7:0]  wdata = 8'bx;
  logic [7:0]  rdata;
  logic [16:0] m_turn, m_en;
  logic [7:0]  m_w, m_code;
  logic [1:0]  band;
  logic [12:0] s_d;
  logic [5:0]  s_code;
  logic        acq, gates_off, locked, cal_fail;
  int          unknown = 0;
  int          updates = 0;
  bit          driving = 1'b0;

  dll_ctrl ctrl (
    .uclk(uclk), .rst_n(rst_n), .up(up), .stby(stby), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .m_turn(m_turn), .m_en(m_en), .m_w(m_w), .band(band), .s_d(s_d), .acq(acq), .gates_off(gates_off),
    .locked(locked), .cal_fail(cal_fail), .m_code(m_code), .s_code(s_code)
  );

  always #1250 uclk = ~uclk;

  // A decision pattern of period five takes the sequencer through the band, coarse and fine searches
  // into tracking, so that every register has been used once it is checked.
  always @(negedge uclk)
    if (driving) begin
      updates++;
      up <= updates % 5 < 2;
    end

  // every output bit, counted one by one so that a single x is seen
  function automatic int unknown_bits();
    logic [101:0] outputs;
    int count = 0;
    outputs = {rdata, m_turn, m_en, m_w, band, s_d, acq, gates_off, locked, cal_fail, m_code, s_code};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  // every register read back, since rdata shows one register at a time
  task automatic read_all();
    logic [3:0] held;
    held = addr;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1 unknown += unknown_bits();
    end
    addr = held;
    #1;
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #6000 unknown += unknown_bits();
    read_all();
    we = 1'b0;
    addr = 4'bx;

    // release with known inputs and no write
    up = 1'b0;
    stby = 1'b0;
    addr = 4'd0;
    wdata = 8'd0;
    rst_n = 1'b1;
    driving = 1'b1;
    repeat (40) begin
      @(negedge uclk) #1 unknown += unknown_bits();
    end
    read_all();
    driving = 1'b0;

    // release with a RESTORE write at the first edge
    rst_n = 1'b0;
    #3000 unknown += unknown_bits();
    we = 1'b1;
    addr = 4'd14;
    wdata = 8'd100;
    @(negedge uclk) rst_n = 1'b1;
    @(posedge uclk) #1 we = 1'b0;
    #20000 unknown += unknown_bits();
    read_all();

    // standby pin and register
    stby = 1'b1;
    #20000 unknown += unknown_bits();
    read_all();
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

`timescale 1ps/1ps

module tb_dll_cosim;

  localparam int HALF_PERIOD = 1250;

  logic        uclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        up = 1'b0;
  logic        stby = 1'b0;
  logic        start = 1'b0;
  logic [7:0]  start_m = '0;
  logic [1:0]  start_band = '0;
  logic [74:64] dout_upper;
  logic [63:32] dout_middle;
  logic [31:0]  dout_lower;
  logic [74:0]  dout;

  int checks = 0;
  int failures = 0;

  dll_cosim wrapper (
    .din         ({start_band, start_m, start, stby, up, rst_n, uclk}),
    .dout_upper  (dout_upper),
    .dout_middle (dout_middle),
    .dout_lower  (dout_lower)
  );

  assign dout = {dout_upper, dout_middle, dout_lower};

  always #HALF_PERIOD uclk = ~uclk;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, message);
    end
  endtask

  // every field at its place in the vector
  task automatic check_fields(input string when);
    check(dout[74] === wrapper.ctrl.cal_fail, {"cal_fail ", when});
    check(dout[73:68] === wrapper.ctrl.s_code, {"s_code ", when});
    check(dout[67:60] === wrapper.ctrl.m_code, {"m_code ", when});
    check(dout[59] === wrapper.ctrl.gates_off, {"gates_off ", when});
    check(dout[58] === wrapper.ctrl.acq, {"acq ", when});
    check(dout[57] === wrapper.ctrl.locked, {"locked ", when});
    check(dout[56:44] === wrapper.ctrl.s_d, {"s_d ", when});
    check(dout[43:42] === wrapper.ctrl.band, {"band ", when});
    check(dout[41:34] === wrapper.ctrl.m_w, {"m_w ", when});
    check(dout[33:17] === wrapper.ctrl.m_en, {"m_en ", when});
    check(dout[16:0] === wrapper.ctrl.m_turn, {"m_turn ", when});
  endtask

  task automatic leave_reset(input bit with_start, input int code, input int code_band);
    @(negedge uclk);
    rst_n = 1'b0;
    start = with_start;
    start_m = 8'(code);
    start_band = 2'(code_band);
    @(negedge uclk);
    rst_n = 1'b1;
    #1;
    check(dout === '0, "dout not 0 before the first edge after reset release");
    @(posedge uclk);
    #1;
    check_fields("after the first edge");
  endtask

  initial begin
    // RESTORE at the first edge
    leave_reset(1'b1, 70, 2);
    check(wrapper.ctrl.state == 5 && dout[67:60] == 70 && dout[43:42] == 2 && dout[73:68] == 18,
          $sformatf("start codes not loaded at the first edge, M = %0d, band %0d", dout[67:60], dout[43:42]));
    check(dout[58] === 1'b0 && dout[59] === 1'b0 && dout[74] === 1'b0, "start did not go to tracking");

    // the decision pin moves the code
    @(negedge uclk) up = 1'b1;
    @(posedge uclk) #1;
    check(dout[67:60] == 71, $sformatf("up did not raise M (%0d)", dout[67:60]));
    check_fields("in tracking");

    // the stby pin closes the gates after the synchroniser
    stby = 1'b1;
    repeat (3) @(posedge uclk);
    #1;
    check(dout[59] === 1'b1, "stby did not reach gates_off");
    check_fields("in standby");
    stby = 1'b0;

    // without start the band search runs
    leave_reset(1'b0, 70, 2);
    check(dout[58] === 1'b1 && dout[67:60] == 120 && dout[43:42] == 0, "no band search without start");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

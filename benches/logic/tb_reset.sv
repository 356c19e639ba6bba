`timescale 1ps/1ps

module tb_reset;
  logic        uclk = 1'b0;
  logic        rst_n = 1'bx;
  logic        up = 1'bx;
  logic        preset = 1'bx;
  logic [7:0]  preset_m = 8'bx;
  logic [1:0]  preset_band = 2'bx;
  logic [16:0] m_turn, m_en;
  logic [7:0]  m_w, m_code;
  logic [1:0]  band;
  logic [12:0] s_d;
  logic [5:0]  s_code;
  logic        acq, stby, locked;
  int          unknown = 0;

  dll_ctrl ctrl (
    .uclk(uclk), .rst_n(rst_n), .up(up), .preset(preset), .preset_m(preset_m), .preset_band(preset_band),
    .m_turn(m_turn), .m_en(m_en), .m_w(m_w), .band(band), .s_d(s_d), .acq(acq), .stby(stby),
    .locked(locked), .m_code(m_code), .s_code(s_code)
  );

  always #1250 uclk = ~uclk;

  // every output bit, counted one by one so that a single x is seen
  function automatic int unknown_bits();
    logic [91:0] outputs;
    int count = 0;
    outputs = {m_turn, m_en, m_w, band, s_d, acq, stby, locked, m_code, s_code};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    #100 rst_n = 1'b0;
    #6000 unknown += unknown_bits();

    // release with known inputs, both with and without a preset
    up = 1'b0;
    preset = 1'b0;
    rst_n = 1'b1;
    #20000 unknown += unknown_bits();
    rst_n = 1'b0;
    preset = 1'b1;
    preset_m = 8'd100;
    preset_band = 2'd2;
    #3000 unknown += unknown_bits();
    rst_n = 1'b1;
    #20000 unknown += unknown_bits();
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

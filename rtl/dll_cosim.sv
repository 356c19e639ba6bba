`timescale 1ps/1ps

// ivlng passes at most 32 bits a port and hangs on a wider one, so dout leaves in three slices. Listed
// in this order, the slices give ngspice the same node order as one vector, dout[73] first. Set the
// d_cosim delay parameter in the deck (10p is enough), because its 1 ns default delays every output.
module dll_cosim (
  input  logic [13:0]  din,
  output logic [73:64] dout_upper,
  output logic [63:32] dout_middle,
  output logic [31:0]  dout_lower
);

  logic        uclk;
  logic        rst_n;
  logic [16:0] m_turn;
  logic [16:0] m_en;
  logic [7:0]  m_w;
  logic [1:0]  band;
  logic [12:0] s_d;
  logic        locked;
  logic        acq;
  logic        stby;
  logic [7:0]  m_code;
  logic [5:0]  s_code;
  logic        live;
  logic [73:0] dout;

  assign uclk  = din[0];
  assign rst_n = din[1];

  dll_ctrl ctrl (
    .uclk        (uclk),
    .rst_n       (rst_n),
    .up          (din[2]),
    .preset      (din[3]),
    .preset_m    (din[11:4]),
    .preset_band (din[13:12]),
    .m_turn      (m_turn),
    .m_en        (m_en),
    .m_w         (m_w),
    .band        (band),
    .s_d         (s_d),
    .locked      (locked),
    .acq         (acq),
    .stby        (stby),
    .m_code      (m_code),
    .s_code      (s_code)
  );

  // ivlng forwards outputs to ngspice only as changes. Hold dout at 0 until the first uclk edge after
  // reset release, so that every bit set from then on reaches ngspice as an edge.
  always_ff @(posedge uclk or negedge rst_n) begin
    if (!rst_n)
      live <= 1'b0;
    else
      live <= 1'b1;
  end

  assign dout = live ? {s_code, m_code, stby, acq, locked, s_d, band, m_w, m_en, m_turn} : '0;

  assign dout_upper  = dout[73:64];
  assign dout_middle = dout[63:32];
  assign dout_lower  = dout[31:0];

endmodule

`timescale 1ps/1ps

// ivlng passes at most 32 bits a port and hangs on a wider one, so dout leaves in three slices. Listed
// in this order, the slices give ngspice the same node order as one vector, dout[74] first. Set the
// d_cosim delay parameter in the deck (10p is enough), because its 1 ns default delays every output.
module dll_cosim (
  input  logic [14:0]  din,
  output logic [74:64] dout_upper,
  output logic [63:32] dout_middle,
  output logic [31:0]  dout_lower
);

  logic        uclk;
  logic        rst_n;
  logic        start;
  logic [1:0]  start_band;
  logic [7:0]  start_m;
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
  logic        live;
  logic [74:0] dout;

  assign uclk       = din[0];
  assign rst_n      = din[1];
  assign start      = din[4];
  assign start_m    = din[12:5];
  assign start_band = din[14:13];

  // start codes
  // The RESTORE write is held on the port until the first uclk edge after reset release, where live
  // rises, so it lands on exactly that edge.
  dll_ctrl ctrl (
    .uclk      (uclk),
    .rst_n     (rst_n),
    .up        (din[2]),
    .stby      (din[3]),
    .we        (start && !live),
    .addr      ({2'b11, start_band}),
    .wdata     (start_m),
    .rdata     (),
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

  // ivlng forwards outputs to ngspice only as changes. Hold dout at 0 until the first uclk edge after
  // reset release, so that every bit set from then on reaches ngspice as an edge.
  always_ff @(posedge uclk or negedge rst_n) begin
    if (!rst_n)
      live <= 1'b0;
    else
      live <= 1'b1;
  end

  assign dout = live ? {cal_fail, s_code, m_code, gates_off, acq, locked, s_d, band, m_w, m_en, m_turn} : '0;

  assign dout_upper  = dout[74:64];
  assign dout_middle = dout[63:32];
  assign dout_lower  = dout[31:0];

endmodule

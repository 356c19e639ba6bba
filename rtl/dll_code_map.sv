module dll_code_map #(
  parameter int CELLS = 17,
  localparam int CODE_BITS = $clog2(8 * (CELLS - 1) + 1)
) (
  input  logic [CODE_BITS-1:0] code,
  output logic [CELLS-1:0]     turn,
  output logic [CELLS-1:0]     en,
  output logic [7:0]           w
);

  localparam int STEPS = 8;
  localparam int LAST = CELLS - 1;

  logic [CODE_BITS-4:0] coarse;
  logic                 odd;
  logic [2:0]           fine;
  int                   tap_a;
  int                   tap_b;
  int                   weight;

  assign coarse = code[CODE_BITS-1:3];
  assign odd    = code[3];
  assign fine   = code[2:0];

  // tap pair and weight on b
  // Codes past the top steer as the top code, so a wrong code never leaves the line without a turn. The
  // top code's idle tap is the dummy cell beyond the line, which the line turns from turn[LAST] alone.
  always_comb begin
    if (coarse >= LAST) begin
      tap_a  = LAST;
      tap_b  = LAST + 1;
      weight = 0;
    end else if (!odd) begin
      tap_a  = coarse;
      tap_b  = coarse + 1;
      weight = fine;
    end else begin
      tap_a  = coarse + 1;
      tap_b  = coarse;
      weight = STEPS - fine;
    end
  end

  // line and interpolator bits
  always_comb begin
    for (int j = 0; j < CELLS; j++) begin
      turn[j] = (j == tap_a) || (j == tap_b);
      en[j]   = (j < tap_a) || (j < tap_b);
    end
    for (int i = 0; i < STEPS; i++)
      w[i] = i < weight;
  end

endmodule

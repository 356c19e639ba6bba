`timescale 1fs/1fs

// bench-side stand-in for every analog block of the loop around the real logic; delays in fs, fitted to
// the line bench at a corner (the defaults are nominal tt figures)
module dll_behavioural #(
    parameter real INS_S = 50e3,
    parameter real INS_M0 = 200e3,
    parameter real INS_M1 = 200e3,
    parameter real INS_M2 = 200e3,
    parameter real INS_M3 = 200e3,
    parameter real T_C0 = 18.4e3,
    parameter real T_C1 = 21.2e3,
    parameter real T_C2 = 23.9e3,
    parameter real T_C3 = 26.7e3
) (
    input  [13:0] din,
    output [18:0] dout
);
    wire wck   = din[0];
    wire rst_n = din[1];

    reg [2:0]  count;
    reg        decision, up, fb, strobe, live;
    reg [12:0] s_q;
    real       cell_delay, master_insertion, master_delay, slave_delay;

    wire [16:0] m_turn, m_en;
    wire [7:0]  m_w;
    wire [1:0]  band;
    wire [12:0] s_d;
    wire [7:0]  m_code;
    wire [5:0]  s_code;
    wire        locked, acq, gates_off, cal_fail;

    // start codes through RESTORE at the first update clock edge after reset release
    dll_ctrl ctrl (
        .uclk(count[2]), .rst_n(rst_n), .up(up), .stby(din[2]), .we(din[3] && !live),
        .addr({2'b11, din[13:12]}), .wdata(din[11:4]), .rdata(),
        .m_turn(m_turn), .m_en(m_en), .m_w(m_w), .band(band), .s_d(s_d), .acq(acq), .gates_off(gates_off),
        .locked(locked), .cal_fail(cal_fail), .m_code(m_code), .s_code(s_code)
    );

    always @(posedge count[2] or negedge rst_n)
        if (!rst_n) live <= 1'b0;
        else live <= 1'b1;

    function integer ones(input [7:0] bits);
        integer k;
        begin
            ones = 0;
            for (k = 0; k < 8; k = k + 1) ones = ones + bits[k];
        end
    endfunction

    function real line_delay(input [16:0] turn, input [7:0] weight);
        integer k, tap_a, tap_b;
        real on_b;
        begin
            tap_a = 0;
            tap_b = 1;
            for (k = 0; k < 17; k = k + 1)
                if (turn[k]) begin
                    if (k % 2) tap_b = k;
                    else tap_a = k;
                end
            on_b = ones(weight);
            line_delay = cell_delay * (tap_a * (8.0 - on_b) + tap_b * on_b) / 8.0;
        end
    endfunction

    always @* begin
        case (band)
            2'd0: begin cell_delay = T_C0; master_insertion = INS_M0; end
            2'd1: begin cell_delay = T_C1; master_insertion = INS_M1; end
            2'd2: begin cell_delay = T_C2; master_insertion = INS_M2; end
            default: begin cell_delay = T_C3; master_insertion = INS_M3; end
        endcase
    end
    always @* master_delay = master_insertion + line_delay(m_turn, m_w);
    always @* slave_delay = INS_S + line_delay({12'd0, s_q[4:0]}, s_q[12:5]);

    // delay lines as transport delays
    always @(wck) fb <= #(master_delay) wck;
    always @(wck) strobe <= #(slave_delay) wck;

    // divider, detector and retiming
    always @(posedge wck or negedge rst_n)
        if (!rst_n) count <= 3'd0;
        else count <= count + 3'd1;

    always @(posedge wck) decision <= fb;

    always @(negedge wck or negedge rst_n)
        if (!rst_n) up <= 1'b0;
        else if (count == 3'd2) up <= decision;

    // slave code register, loaded on one strobe fall an update
    always @(negedge strobe or negedge rst_n)
        if (!rst_n) s_q <= 13'b0_0000_0000_0011;
        else if (count == 3'd0) s_q <= s_d;

    initial begin
        fb = 1'b0;
        strobe = 1'b0;
        decision = 1'b0;
    end

    assign dout = {wck, s_code, m_code, locked, strobe, up, count[2]};
endmodule

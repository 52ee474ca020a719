// papavol_ctrl: Papavol's wake-up sequencer and gain-code register.
module papavol_ctrl (
    input  logic       CLK,
    input  logic       PD,
    input  logic       BOK,
    input  logic [3:0] VOCTL,
    output logic [3:0] CODE,
    output logic       MUTE,
    output logic       SHORT
);
    localparam logic [3:0] MuteAt   = 4'd11;    // MUTE falls on the edge that takes the count to 12
    localparam logic [3:0] MuteCode = 4'b1001;  // the gain code that CODE and its samples reset to

    logic arst_n;
    assign arst_n = ~PD & BOK;

    // Reset synchroniser: the only flip-flops clocked during reset.
    logic [1:0] sync;
    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    logic run;
    assign run = sync[1];

    // Wake-up counter and MUTE, on a clock that runs only from the end of reset to MUTE's release.
    logic [3:0] cnt;
    logic       mute_q;
    logic       seq_clk;
    papavol_clkgate u_seq_gate (.CLK(CLK), .EN(run & mute_q), .GCLK(seq_clk));
    always_ff @(posedge seq_clk or negedge arst_n)
        if (!arst_n) begin
            cnt    <= 4'd0;
            mute_q <= 1'b1;
        end else begin
            cnt <= cnt + 4'd1;
            if (cnt == MuteAt) mute_q <= 1'b0;
        end
    assign SHORT = ~cnt[3];  // a flip-flop output: SHORT is released at the count of 8, glitch-free
    assign MUTE  = mute_q;

    // Gain code: two samples of VOCTL, applied together when they agree; clocked only when awake.
    // Reset to the mute code with MUTE, so that no output is unknown in reset.
    logic       code_clk;
    logic [3:0] s1, s2;
    papavol_clkgate u_code_gate (.CLK(CLK), .EN(run), .GCLK(code_clk));
    always_ff @(posedge code_clk or negedge arst_n)
        if (!arst_n) begin
            s1   <= MuteCode;
            s2   <= MuteCode;
            CODE <= MuteCode;
        end else begin
            s1 <= VOCTL;
            s2 <= s1;
            if (s1 == s2) CODE <= s2;
        end
endmodule

// Clock gate: the kit's latch-based gate cell and a clock buffer, so that the gated clock's edge is
// sharp whatever CLK's edge (1 to 10 ns) and the flip-flops it drives see it together.
module papavol_clkgate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);
    logic gclk_raw;
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(CLK), .GATE(EN), .GCLK(gclk_raw));
    sky130_fd_sc_hd__clkbuf_2 u_buf (.A(gclk_raw), .X(GCLK));
endmodule

// papavol_ctrl: Papavol's wake-up sequencer and gain-code register, clocked at 1 MHz.
//
// Reset (asynchronous) while PD is high or BOK is low: MUTE and SHORT high. When the reset ends, a
// two-stage synchroniser releases the counter; SHORT falls when the count reaches 8 and MUTE when it
// reaches 12, and the counter's clock then stops. VOCTL is sampled twice and copied to CODE only when
// the two samples agree, all four bits on one edge, so a skewed code change never passes through
// another code. In reset only the synchroniser is clocked; the counter and the code registers run on
// gated clocks.
module papavol_ctrl (
    input  logic       CLK,
    input  logic       PD,
    input  logic       BOK,
    input  logic [3:0] VOCTL,
    output logic [3:0] CODE,
    output logic       MUTE,
    output logic       SHORT
);
    localparam logic [3:0] MuteAt = 4'd11;  // MUTE falls on the edge that takes the count to 12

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
    logic       code_clk;
    logic [3:0] s1, s2;
    papavol_clkgate u_code_gate (.CLK(CLK), .EN(run), .GCLK(code_clk));
    always_ff @(posedge code_clk) begin
        s1 <= VOCTL;
        s2 <= s1;
        if (s1 == s2) CODE <= s2;
    end
endmodule

// Latch-based clock gate: EN is caught while CLK is low, so GCLK carries only whole pulses.
module papavol_clkgate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);
    logic en_l;
    always_latch
        if (!CLK) en_l = EN;
    assign GCLK = CLK & en_l;
endmodule

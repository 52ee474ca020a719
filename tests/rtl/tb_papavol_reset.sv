// Papavol logic reset test
`timescale 1ns/1ps
module tb_papavol_reset;
    logic clk, pd, bok;
    logic [3:0] voctl;
    logic [3:0] code; logic mute, short; logic [9:0] sel;
    papavol_ctrl ctrl (.CLK(clk), .PD(pd), .BOK(bok), .VOCTL(voctl), .CODE(code), .MUTE(mute), .SHORT(short));
    papavol_tapdec dec (.CODE(code), .MUTE(mute), .SEL(sel));

    int checks = 0, unknown = 0;
    logic run_clk = 0;
    always #500 if (run_clk) clk = ~clk;   // 1 MHz once started

    // after a reset: every output bit 0 or 1, and the reset values (mute code, MUTE, SHORT, SEL9)
    task automatic after_reset(input string what);
        logic [15:0] outs;
        int n;
        outs = {code, mute, short, sel};
        n = 0;
        foreach (outs[i]) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
        checks++;
        unknown += n;
        if (n) $display("UNKNOWN: %s: %0d output bits x or z (CODE=%b MUTE=%b SHORT=%b SEL=%b)",
                        what, n, code, mute, short, sel);
        else if (code !== 4'b1001 || mute !== 1 || short !== 1 || sel !== 10'b10_0000_0000)
            $display("NOTE: %s: outputs known but not the reset values (CODE=%b MUTE=%b SHORT=%b SEL=%b)",
                     what, code, mute, short, sel);
    endtask

    initial begin
        // 1: everything unknown (inputs, clock, state), then PD alone asserted
        clk = 1'bx; pd = 1'bx; bok = 1'bx; voctl = 4'bxxxx;
        #2000 pd = 1;
        #10 after_reset("PD asserted, clock and other inputs unknown");
        // 2: everything unknown again, then BOK alone low
        #1000 pd = 1'bx; bok = 1'bx;
        #2000 bok = 0;
        #10 after_reset("BOK low, clock, PD and VOCTL unknown");
        // 3: the clock running through the reset, VOCTL unknown
        clk = 0; run_clk = 1;
        #20000 after_reset("reset held over 20 clocks, VOCTL unknown");
        // 4: awake long enough to sample an unknown VOCTL into the code register, then PD asserted
        pd = 0; bok = 1;
        #30000 pd = 1;
        #10 after_reset("PD asserted after unknown VOCTL samples");
        // 5: the same, reset by BOK falling while PD is unknown
        pd = 0; bok = 1;
        #30000 pd = 1'bx; bok = 0;
        #10 after_reset("BOK low after unknown VOCTL samples, PD unknown");
        #20000 after_reset("BOK low held over 20 clocks");
        $display("%0d resets checked, %0d output bits unknown", checks, unknown);
        $finish;
    end
endmodule

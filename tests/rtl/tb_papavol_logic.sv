// RTL bench of Papavol's logic (Icarus Verilog): papavol_tapdec over all 32 inputs, and papavol_ctrl's
// reset, wake-up sequence, return to reset, and gain-code changes whose bits skew (review R11).
// Prints one line per check and a closing "N passed, N failed" line.
`timescale 1ns/1ps
module tb_papavol_logic;
    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++; else begin failed++; $display("FAIL: %s", what); end
    endtask

    // ---- papavol_tapdec ----
    logic [3:0] code; logic mute; logic [9:0] sel;
    papavol_tapdec dec (.CODE(code), .MUTE(mute), .SEL(sel));
    initial begin : tapdec_all
        bit ok;
        ok = 1;
        for (int m = 0; m < 2; m++)
            for (int c = 0; c < 16; c++) begin
                code = c; mute = m; #1;
                if (sel != ((m || c > 8) ? 10'b1 << 9 : 10'b1 << c)) begin
                    ok = 0; $display("tapdec CODE=%b MUTE=%0d gave SEL=%b", code, mute, sel);
                end
            end
        check(ok, "tapdec: SEL one-hot, codes 0..8 to taps, MUTE and codes 9..15 to SEL9");
    end

    // ---- papavol_ctrl ----
    logic clk = 0, pd = 1, bok = 0; logic [3:0] voctl = 4'b0111;
    logic [3:0] code_o; logic mute_o, short_o;
    papavol_ctrl ctrl (.CLK(clk), .PD(pd), .BOK(bok), .VOCTL(voctl), .CODE(code_o), .MUTE(mute_o), .SHORT(short_o));
    always #500 clk = ~clk;   // 1 MHz

    int edges_short, edges_mute, bad_codes;
    initial begin
        #5000;
        check(mute_o === 1 && short_o === 1, "ctrl: MUTE and SHORT high in power-down");
        pd = 0; #3000;
        check(mute_o === 1 && short_o === 1, "ctrl: MUTE and SHORT stay high while BOK is low");
        @(negedge clk) bok = 1;
        edges_short = 0; edges_mute = 0;
        while (mute_o) begin
            @(posedge clk); #1;
            if (short_o) edges_short++;
            edges_mute++;
            if (edges_mute > 40) break;
        end
        check(edges_short == 9, $sformatf("ctrl: SHORT falls on the 10th edge after BOK (after %0d)", edges_short + 1));
        check(edges_mute == 14, $sformatf("ctrl: MUTE falls on the 14th edge after BOK (%0d)", edges_mute));
        check(short_o === 0, "ctrl: SHORT low once MUTE is released");
        check(code_o === 4'b0111, "ctrl: CODE holds VOCTL once awake");
        // a code change 0111 -> 1000 whose bits arrive one at a time, 0.3 us apart
        bad_codes = 0;
        fork
            begin
                #300 voctl[3] = 1; #300 voctl[0] = 0; #300 voctl[1] = 0; #300 voctl[2] = 0;
            end
            repeat (8) begin
                @(posedge clk); #1;
                if (code_o !== 4'b0111 && code_o !== 4'b1000) bad_codes++;
            end
        join
        check(bad_codes == 0, "ctrl: a skewed change 0111 -> 1000 passes through no other code");
        check(code_o === 4'b1000, "ctrl: the new code is applied");
        // a one-clock glitch on VOCTL is not applied
        @(negedge clk) voctl = 4'b0000; @(negedge clk) voctl = 4'b1000;
        repeat (4) begin @(posedge clk); #1; if (code_o !== 4'b1000) bad_codes++; end
        check(bad_codes == 0, "ctrl: a one-sample VOCTL glitch is not applied");
        // power-down again: asynchronous
        #200 pd = 1; #1;
        check(mute_o === 1 && short_o === 1, "ctrl: PD sets MUTE and SHORT at once");
        #3000 pd = 0; bok = 0; #3000;
        check(mute_o === 1, "ctrl: BOK low holds the reset");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule

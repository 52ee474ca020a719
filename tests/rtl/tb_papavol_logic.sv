// Papavol logic testbench
`timescale 1ns/1ps
module tb_papavol_logic;
    localparam logic [3:0] MuteCode = 4'b1001;
    localparam int ShortEdge = 10;   // SHORT falls on the 10th rising CLK edge after the reset ends
    localparam int MuteEdge  = 14;   // MUTE on the 14th
    localparam int CodeEdge  = 3;    // VOCTL is first sampled on the 3rd (after the two-stage synchroniser)

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            if (failed <= 30) $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // ---- reference model of papavol_tapdec: one-hot, codes 0..8 to taps T0..T8, MUTE and 9..15 to SEL9
    function automatic logic [9:0] ref_sel(input logic [3:0] c, input logic m);
        logic [9:0] s;
        s = '0;
        if (m || c >= 9) s[9] = 1'b1;
        else             s[c] = 1'b1;
        return s;
    endfunction

    logic [3:0] code; logic mute; logic [9:0] sel;
    papavol_tapdec dec (.CODE(code), .MUTE(mute), .SEL(sel));
    initial begin : tapdec_all
        bit ok;
        ok = 1;
        for (int m = 0; m < 2; m++)
            for (int c = 0; c < 16; c++) begin
                code = c; mute = m; #1;
                if (sel !== ref_sel(code, mute)) begin
                    ok = 0; $display("tapdec CODE=%b MUTE=%0d gave SEL=%b", code, mute, sel);
                end
            end
        check(ok, "tapdec: SEL against the model over all 32 inputs");
    end

    // ---- papavol_ctrl, with a decoder on its outputs ----
    logic clk = 0, pd = 1, bok = 0; logic [3:0] voctl = 4'b0111;
    logic [3:0] code_o; logic mute_o, short_o; logic [9:0] sel_o;
    papavol_ctrl ctrl (.CLK(clk), .PD(pd), .BOK(bok), .VOCTL(voctl), .CODE(code_o), .MUTE(mute_o), .SHORT(short_o));
    papavol_tapdec dec_o (.CODE(code_o), .MUTE(mute_o), .SEL(sel_o));
    always #500 clk = ~clk;   // 1 MHz: rising edges at 500 ns + n us

    // ---- reference model of papavol_ctrl, from the architecture's description:
    // reset while PD or not BOK: MUTE and SHORT high, CODE the mute code. Rising CLK edges are counted
    // from the end of reset (k = 1, 2, ...). SHORT falls at k = 10 and MUTE at k = 14. VOCTL is sampled
    // on every edge from k = 3; at each such edge CODE takes the previous sample if it equals the one
    // before it (two equal samples, all bits at once). Before the first sample the samples are the mute code.
    int k = 0;
    logic [3:0] m_code = MuteCode, m_prev1 = MuteCode, m_prev2 = MuteCode;
    wire m_reset = (pd !== 1'b0) || (bok !== 1'b1);
    always @(m_reset) if (m_reset) begin
        k = 0; m_code = MuteCode; m_prev1 = MuteCode; m_prev2 = MuteCode;
    end
    int wakes = 0, applied = 0, resets = 0;   // coverage of the random run
    always @(posedge m_reset) resets++;
    always @(posedge clk) if (!m_reset) begin
        k++;
        if (k == MuteEdge) wakes++;
        if (k >= CodeEdge) begin
            if (m_prev1 == m_prev2 && m_code != m_prev1) begin m_code = m_prev1; applied++; end
            m_prev2 = m_prev1;
            m_prev1 = voctl;
        end
    end
    function automatic bit model_ok();
        return code_o === m_code && mute_o === (k < MuteEdge) && short_o === (k < ShortEdge)
            && sel_o === ref_sel(m_code, k < MuteEdge);
    endfunction
    task automatic compare(input string when);
        check(model_ok(), $sformatf("ctrl %s (edge %0d after reset): CODE=%b MUTE=%b SHORT=%b SEL=%b, model CODE=%b MUTE=%0d SHORT=%0d",
              when, k, code_o, mute_o, short_o, sel_o, m_code, k < MuteEdge, k < ShortEdge));
    endtask
    // after every rising edge, and late in the period (after any asynchronous PD or BOK change)
    bit comparing = 0;
    always @(posedge clk) if (comparing) begin #50 compare("after the edge"); #910 compare("late in the period"); end

`ifndef GATES
    // Count gated-clock edges only from the first comparison, because the kit's latch model inside the
    // clock gate starts from x. The RTL's names are needed, so the routed netlists skip this check.
    int gated_bad = 0;
    always @(posedge ctrl.seq_clk) if (comparing && (m_reset || k < CodeEdge || k > MuteEdge)) gated_bad++;
    always @(posedge ctrl.code_clk) if (comparing && (m_reset || k < CodeEdge)) gated_bad++;
`endif

    // stimulus: inputs change between 200 and 850 ns after a rising edge, never near one
    task automatic to_window(input int at);
        @(posedge clk); #(at);
    endtask

    int edges_short, edges_mute, bad_codes, seed;
    initial begin
        #5000;
        check(mute_o === 1 && short_o === 1, "ctrl: MUTE and SHORT high in power-down");
        check(code_o === MuteCode, "ctrl: CODE is the mute code in power-down");
        comparing = 1;
        to_window(300); pd = 0; #3000;
        check(mute_o === 1 && short_o === 1 && code_o === MuteCode, "ctrl: outputs held while BOK is low");
        @(negedge clk) bok = 1;
        edges_short = 0; edges_mute = 0;
        while (mute_o) begin
            @(posedge clk); #10;
            if (short_o) edges_short++;
            edges_mute++;
            if (edges_mute > 40) break;
        end
        check(edges_short == ShortEdge - 1, $sformatf("ctrl: SHORT falls on the 10th edge after BOK (after %0d)", edges_short + 1));
        check(edges_mute == MuteEdge, $sformatf("ctrl: MUTE falls on the 14th edge after BOK (%0d)", edges_mute));
        check(short_o === 0, "ctrl: SHORT low once MUTE is released");
        check(code_o === 4'b0111, "ctrl: CODE holds VOCTL once awake");
        // a code change 0111 -> 1000 whose bits arrive one at a time, 0.3 us apart
        bad_codes = 0;
        to_window(200);
        fork
            begin
                voctl[3] = 1; #300 voctl[0] = 0; #300 voctl[1] = 0; #300 voctl[2] = 0;
            end
            repeat (8) begin
                @(posedge clk); #10;
                if (code_o !== 4'b0111 && code_o !== 4'b1000) bad_codes++;
            end
        join
        check(bad_codes == 0, "ctrl: a skewed change 0111 -> 1000 passes through no other code");
        check(code_o === 4'b1000, "ctrl: the new code is applied");
        // a one-sample VOCTL glitch is not applied
        @(negedge clk) voctl = 4'b0000; @(negedge clk) voctl = 4'b1000;
        repeat (4) begin @(posedge clk); #10; if (code_o !== 4'b1000) bad_codes++; end
        check(bad_codes == 0, "ctrl: a one-sample VOCTL glitch is not applied");
        // a code held for two samples is applied, on the third edge
        @(negedge clk) voctl = 4'b0011;
        repeat (2) begin @(posedge clk); #10; if (code_o !== 4'b1000) bad_codes++; end
        @(posedge clk); #10;
        check(bad_codes == 0 && code_o === 4'b0011, "ctrl: two equal samples applied on the next edge, not before");
        // power-down again: asynchronous, CODE back to the mute code
        to_window(200); pd = 1; #20;
        check(mute_o === 1 && short_o === 1 && code_o === MuteCode && sel_o === 10'h200,
              "ctrl: PD sets MUTE, SHORT and the mute code at once");
        #3000 to_window(300); pd = 0; bok = 0; #3000;
        check(mute_o === 1 && code_o === MuteCode, "ctrl: BOK low holds the reset");

        // seeded random run: codes changed at once, bit by bit over several edges, one-sample glitches,
        // PD pulses and BOK drops, each between edges; the model is compared twice a period
        seed = 20261223;
        to_window(400); bok = 1;
        repeat (4000) begin
            int r;
            r = $unsigned($random(seed)) % 100;
            to_window(200 + $unsigned($random(seed)) % 300);
            if (r < 12) voctl = $random(seed);                                    // a change, all bits at once
            else if (r < 18) begin                                                // a change whose bits skew,
                logic [3:0] target; target = $random(seed);                       // within a period or over edges
                for (int b = 0; b < 4; b++) if (voctl[b] != target[b]) begin
                    voctl[b] = target[b];
                    if ($random(seed) & 1) to_window(200 + $unsigned($random(seed)) % 300);
                    else #($unsigned($random(seed)) % 100);
                end
            end else if (r < 23) begin                                            // a glitch over one edge
                logic [3:0] keep; keep = voctl;
                voctl = $random(seed);
                to_window(200 + $unsigned($random(seed)) % 600);
                voctl = keep;
            end else if (r < 27) begin                                            // a PD pulse or a BOK drop,
                if (r < 25) pd = 1; else bok = 0;                                 // within a period or over edges
                if ($random(seed) & 1) #(10 + $unsigned($random(seed)) % 300);
                else repeat (1 + $unsigned($random(seed)) % 4) to_window(200 + $unsigned($random(seed)) % 600);
                pd = 0; bok = 1;
            end
        end
        @(posedge clk); #600;
`ifndef GATES
        check(gated_bad == 0, $sformatf("ctrl: gated clocks only while awake and counting (%0d stray edges)", gated_bad));
`endif
        $display("coverage: %0d resets, %0d wake-ups to MUTE's release, %0d code changes applied", resets, wakes, applied);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule

// papavol_tapdec: the tap decoder of Papavol (combinational, so that the static benches have a
// defined operating point). SEL is one-hot: codes 0000..1000 select taps T0..T8 (0 dB .. -24 dB);
// MUTE, or any code from 1001 to 1111, selects SEL9, the string's output end (unity feedback, mute).
module papavol_tapdec (
    input  logic [3:0] CODE,
    input  logic       MUTE,
    output logic [9:0] SEL
);
    always_comb begin
        SEL = 10'b0;
        if (MUTE || CODE > 4'd8) SEL[9] = 1'b1;
        else                     SEL[CODE] = 1'b1;
    end
endmodule

// Decision logic of the first MDAC stage.
//
// The six comparator decisions are stable from a nanosecond before latch, so bubbles are removed and the selects
// formed ahead of the registers, and dp and dn are registered on the rising edge of latch. The selects then leave
// flip-flops directly and reach the DAC drivers one clock-to-output delay after latch. Bubbles are removed by a
// majority of three over each decision and its two neighbours, with a 1 assumed below the lowest threshold and a 0
// above the highest. D is the number of ones left minus 3, and code, D + 3, is decoded from the registered selects.
//
// DAC unit i pairs the cleaned decisions clean[3 + i] and clean[2 - i], which sit mirrored about the middle of the
// thermometer. The unit takes +Vref when both are 1 and -Vref when both are 0, and stays at common mode when they
// differ. Each unit thus adds clean[3 + i] + clean[2 - i] - 1 to D, and D is the count of ones less 3 whatever the
// pattern. For a thermometer code, which a single bubble leaves after the majority, dp[i] is set for i < D and
// dn[i] for i < -D. For a pattern with two or more bubbles the selects need not be a thermometer, but they always
// sum to D, and no unit is ever selected to both references. Each select is a majority and one gate, so the path
// from the decision pins stays inside the nanosecond ahead of latch at the slow Liberty corner, where a count of
// ones ahead of the registers took four gate levels and did not.

module mdac_logic (
    input  logic       latch,
    input  logic       rst_n,
    input  logic [5:0] dec,
    output logic [2:0] dp,
    output logic [2:0] dn,
    output logic [2:0] code
);

    logic [7:0] padded;
    logic [5:0] clean;
    logic [2:0] next_dp;
    logic [2:0] next_dn;

    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (b & c) | (a & c);
    endfunction

    // Bubble removal
    assign padded = {1'b0, dec, 1'b1};

    always_comb begin
        for (int k = 0; k < 6; k++)
            clean[k] = majority(padded[k], padded[k + 1], padded[k + 2]);
    end

    // Selects of the mirrored pairs
    always_comb begin
        for (int i = 0; i < 3; i++) begin
            next_dp[i] = clean[3 + i] & clean[2 - i];
            next_dn[i] = ~(clean[3 + i] | clean[2 - i]);
        end
    end

    // Select registers
    // Reset selects no unit, so D = 0. Every flop clears, and Verilator's zero start state in d_cosim already
    // matches reset before any edge.
    always_ff @(posedge latch or negedge rst_n) begin
        if (!rst_n) begin
            dp <= '0;
            dn <= '0;
        end else begin
            dp <= next_dp;
            dn <= next_dn;
        end
    end

    // Code from the registered selects, so it always names the D that the DAC applies
    assign code = 3'(3 + 32'(dp[0]) + 32'(dp[1]) + 32'(dp[2]) - 32'(dn[0]) - 32'(dn[1]) - 32'(dn[2]));

endmodule

// Decision logic of the first MDAC stage.
//
// The six comparator decisions are stable from a nanosecond before latch, so bubbles are removed and the selects
// decoded ahead of the registers, and dp, dn and code are registered on the rising edge of latch. The selects then
// leave flip-flops directly and reach the DAC drivers one clock-to-output delay after latch. Bubbles are removed
// by a majority of three over each decision and its two neighbours, with a 1 assumed below the lowest threshold and
// a 0 above the highest. D is the number of ones left minus 3, code is D + 3, dp[i] is set for i < D and dn[i] for
// i < -D, and reset gives D = 0.

module mdac_logic (
    input  logic       latch,
    input  logic       rst_n,
    input  logic [5:0] dec,
    output logic [2:0] dp,
    output logic [2:0] dn,
    output logic [2:0] code
);

    // The code is stored with its two low bits inverted, so that an all-zero register reads as code 3 (D = 0).
    // Reset then clears every flop, and Verilator's zero start state in d_cosim already matches reset before any
    // edge.
    localparam logic [2:0] CODE_INVERT = 3'b011;

    logic [7:0] padded;
    logic [5:0] clean;
    logic [3:0] lower;
    logic [3:0] upper;
    logic [6:0] ones;
    logic [2:0] next_dp;
    logic [2:0] next_dn;
    logic [2:0] next_code;
    logic [2:0] stored_code;

    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (b & c) | (a & c);
    endfunction

    // Bubble removal
    assign padded = {1'b0, dec, 1'b1};

    always_comb begin
        for (int k = 0; k < 6; k++)
            clean[k] = majority(padded[k], padded[k + 1], padded[k + 2]);
    end

    // Count of ones as a thermometer
    // lower[n] is set when clean[2:0] holds at least n ones, upper[n] likewise for clean[5:3], and ones[n] when
    // all six hold at least n.
    assign lower = {&clean[2:0], majority(clean[0], clean[1], clean[2]), |clean[2:0], 1'b1};
    assign upper = {&clean[5:3], majority(clean[3], clean[4], clean[5]), |clean[5:3], 1'b1};

    always_comb begin
        ones = '0;
        for (int a = 0; a < 4; a++)
            for (int b = 0; b < 4; b++)
                ones[a + b] = ones[a + b] | (lower[a] & upper[b]);
    end

    // Selects and code
    assign next_dp = ones[6:4];
    assign next_dn = ~{ones[1], ones[2], ones[3]};

    assign next_code[2] = ones[4];
    assign next_code[1] = (ones[2] & ~ones[4]) | ones[6];
    assign next_code[0] = (ones[1] & ~ones[2]) | (ones[3] & ~ones[4]) | (ones[5] & ~ones[6]);

    // Output registers
    always_ff @(posedge latch or negedge rst_n) begin
        if (!rst_n) begin
            dp <= '0;
            dn <= '0;
            stored_code <= '0;
        end else begin
            dp <= next_dp;
            dn <= next_dn;
            stored_code <= next_code ^ CODE_INVERT;
        end
    end

    assign code = stored_code ^ CODE_INVERT;

endmodule

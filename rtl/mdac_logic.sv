// Decision logic of the first MDAC stage.
//
// The six comparator decisions are registered on the rising edge of latch, and the selects and the code are
// decoded from those registers alone, so they hold steady from shortly after latch until the next edge. Bubbles
// are removed by a majority of three over each decision and its two neighbours, with a 1 assumed below the
// lowest threshold and a 0 above the highest. D is the number of ones left minus 3, code is D + 3, dp[i] is set
// for i < D and dn[i] for i < -D, and reset gives D = 0.

module mdac_logic (
    input  logic       latch,
    input  logic       rst_n,
    input  logic [5:0] dec,
    output logic [2:0] dp,
    output logic [2:0] dn,
    output logic [2:0] code
);

    // The lower three decisions are stored inverted, so that an all-zero register reads as D = 0. Reset then
    // clears every flop, and Verilator's zero start state in d_cosim already matches reset before any edge.
    localparam logic [5:0] STORE_INVERT = 6'b000111;

    logic [5:0] stored;
    logic [5:0] held;
    logic [7:0] padded;
    logic [5:0] clean;
    logic [3:0] lower;
    logic [3:0] upper;
    logic [6:0] ones;

    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (b & c) | (a & c);
    endfunction

    // Decision register
    always_ff @(posedge latch or negedge rst_n) begin
        if (!rst_n)
            stored <= '0;
        else
            stored <= dec ^ STORE_INVERT;
    end

    assign held = stored ^ STORE_INVERT;

    // Bubble removal
    assign padded = {1'b0, held, 1'b1};

    always_comb begin
        for (int k = 0; k < 6; k++)
            clean[k] = majority(padded[k], padded[k + 1], padded[k + 2]);
    end

    // Count of ones as a thermometer
    // lower[n] is set when clean[2:0] holds at least n ones, upper[n] likewise for clean[5:3], and ones[n] when
    // all six hold at least n. Counting in halves keeps each select fewer gates behind the register than an
    // adder would.
    assign lower = {&clean[2:0], majority(clean[0], clean[1], clean[2]), |clean[2:0], 1'b1};
    assign upper = {&clean[5:3], majority(clean[3], clean[4], clean[5]), |clean[5:3], 1'b1};

    always_comb begin
        ones = '0;
        for (int a = 0; a < 4; a++)
            for (int b = 0; b < 4; b++)
                ones[a + b] = ones[a + b] | (lower[a] & upper[b]);
    end

    // DAC selects and code
    // The selects can glitch for a moment after latch, which is harmless because the sampler's drivers only act
    // on them at phi2d, 2.5 ns later.
    assign dp = ones[6:4];
    assign dn = ~{ones[1], ones[2], ones[3]};

    assign code[2] = ones[4];
    assign code[1] = (ones[2] & ~ones[4]) | ones[6];
    assign code[0] = (ones[1] & ~ones[2]) | (ones[3] & ~ones[4]) | (ones[5] & ~ones[6]);

endmodule

// Testbench of mdac_logic: every decision pattern against a model of its own, and the reset state.

module logic_tb;

    logic       latch = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] dec = 6'b101010;
    logic [2:0] dp;
    logic [2:0] dn;
    logic [2:0] code;

    int patterns = 0;
    int unknowns = 0;
    int failures = 0;

    mdac_logic dut (
        .latch (latch),
        .rst_n (rst_n),
        .dec   (dec),
        .dp    (dp),
        .dn    (dn),
        .code  (code)
    );

    // Reference model
    // Each decision is voted on with its neighbours, counting a 1 below the lowest threshold and a 0 above the
    // highest, and D is the number of winning ones minus 3.
    function automatic int model_d(input logic [5:0] decisions);
        int ones = 0;
        for (int k = 0; k < 6; k++) begin
            int below = (k == 0) ? 1 : decisions[k - 1];
            int above = (k == 5) ? 0 : decisions[k + 1];
            if (below + decisions[k] + above >= 2)
                ones++;
        end
        return ones - 3;
    endfunction

    task automatic check(input string what, input int d);
        logic [2:0] want_dp;
        logic [2:0] want_dn;
        for (int i = 0; i < 3; i++) begin
            want_dp[i] = i < d;
            want_dn[i] = i < -d;
        end
        // The XOR reduction is x for any x or z bit. Icarus 13 gives a false 1 for $isunknown of a concatenation
        // inside an automatic task, so we avoid it.
        if ((^{dp, dn, code}) === 1'bx) begin
            unknowns++;
            failures++;
            $display("%s: unknown output, code %b dp %b dn %b", what, code, dp, dn);
        end else if (code !== 3'(d + 3) || dp !== want_dp || dn !== want_dn) begin
            failures++;
            $display("%s: code %0d dp %b dn %b, expected code %0d dp %b dn %b", what, code, dp, dn, d + 3,
                     want_dp, want_dn);
        end
    endtask

    task automatic pulse_latch;
        #2 latch = 1'b1;
        #1 latch = 1'b0;
        #2;
    endtask

    initial begin
        // Reset from an unknown state
        #5 rst_n = 1'b0;
        #1 check("reset", 0);

        // Edges are ignored during reset
        dec = 6'b111111;
        pulse_latch();
        check("edge in reset", 0);
        #1 rst_n = 1'b1;

        // Every pattern
        for (int pattern = 0; pattern < 64; pattern++) begin
            dec = 6'(pattern);
            pulse_latch();
            check($sformatf("dec %b", dec), model_d(dec));
            patterns++;
        end

        // Reset acts without an edge
        dec = 6'b111111;
        pulse_latch();
        #1 rst_n = 1'b0;
        #1 check("reset after code 6", 0);

        $display("patterns = %0d", patterns);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

// Self-checking testbench of the decision logic, wired to the stage model as in the stage.

`timescale 1ns / 1ps

module logic_tb;

    // The ideal stage that the runner writes: thresholds from -0.5 V in steps of 0.2 V, no offsets, a swing of
    // 1.5 V, and a gain and settling good to about 1e-10 of the residue, so 1 uV is far inside a code step and far
    // outside the model's own error.
    localparam real VREF = 0.8;
    localparam real SWING = 1.5;
    localparam real LOWEST_THRESHOLD = -0.5;
    localparam real THRESHOLD_STEP = 0.2;
    localparam real RESIDUE_TOLERANCE = 1e-6;

    real        vin = 0.0;
    logic       track = 1'b1;
    logic       strobe = 1'b0;
    logic       latch = 1'b0;
    logic       amplify = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] model_dec;
    logic [5:0] given_dec = '0;
    logic       use_given = 1'b0;
    logic [2:0] dp;
    logic [2:0] dn;
    logic [2:0] code;
    real        residue;
    real        common;

    int checks = 0;
    int failures = 0;

    mdac_model stage (
        .vin     (vin),
        .track   (track),
        .strobe  (strobe),
        .amplify (amplify),
        .dp      (dp),
        .dn      (dn),
        .dec     (model_dec),
        .residue (residue),
        .common  (common)
    );

    mdac_logic logic_block (
        .latch (latch),
        .rst_n (rst_n),
        .dec   (use_given ? given_dec : model_dec),
        .dp    (dp),
        .dn    (dn),
        .code  (code)
    );

    // Reference
    // Each decision is voted on with the one below and the one above, a 1 standing below the lowest and a 0
    // above the highest, and D is the number of ones that win, less 3.
    function automatic int cleaned_d(input logic [5:0] decisions);
        int ones;
        int below;
        int above;
        ones = 0;
        for (int k = 0; k < 6; k++) begin
            below = (k == 0) ? 1 : int'(decisions[k - 1]);
            above = (k == 5) ? 0 : int'(decisions[k + 1]);
            if (below + int'(decisions[k]) + above >= 2)
                ones++;
        end
        return ones - 3;
    endfunction

    function automatic logic [5:0] thermometer(input int ones);
        logic [5:0] pattern;
        for (int k = 0; k < 6; k++)
            pattern[k] = (k < ones);
        return pattern;
    endfunction

    function automatic bit is_thermometer(input logic [5:0] decisions);
        for (int ones = 0; ones <= 6; ones++)
            if (decisions === thermometer(ones))
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit next_to_thermometer(input logic [5:0] decisions);
        for (int k = 0; k < 6; k++)
            if (is_thermometer(decisions ^ (6'b1 << k)))
                return 1'b1;
        return 1'b0;
    endfunction

    // D of an input between the thresholds
    function automatic int input_d(input real level);
        int ones;
        ones = 0;
        for (int k = 0; k < 6; k++)
            if (level > LOWEST_THRESHOLD + THRESHOLD_STEP * k)
                ones++;
        return ones - 3;
    endfunction

    // An input whose residue is 0.2 V at a given D
    function automatic real input_for(input int d);
        return THRESHOLD_STEP * d + 0.05;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Checks
    // An x or z in code, dp or dn makes every comparison below fail, as a mismatch with the expected bits.
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.2f ns: %s", $realtime, message);
    endtask

    // Selects of a given D. Every pattern must give code D + 3, never select a unit to both references, and
    // select units that sum to D. Where the cleaned decisions are a thermometer code (any thermometer code and any
    // single bubble in one), the selects must be D's thermometer too: dp[i] for i < D and dn[i] for i < -D.
    task automatic check_d(input string what, input int d, input bit thermometer_selects);
        logic [2:0] want_dp;
        logic [2:0] want_dn;
        int sum;
        for (int i = 0; i < 3; i++) begin
            want_dp[i] = (i < d);
            want_dn[i] = (i < -d);
        end
        sum = int'(dp[0]) + int'(dp[1]) + int'(dp[2]) - int'(dn[0]) - int'(dn[1]) - int'(dn[2]);
        checks++;
        if (code !== 3'(d + 3) || (^{dp, dn}) === 1'bx || (dp & dn) !== 3'b000 || sum != d
            || (thermometer_selects && (dp !== want_dp || dn !== want_dn)))
            fail($sformatf("%s: code %b dp %b dn %b, expected code %0d and selects %s%0d", what, code, dp, dn,
                           d + 3, thermometer_selects ? "" : "summing to ", d));
    endtask

    task automatic expect_d(input string what, input int d);
        check_d(what, d, 1'b1);
    endtask

    task automatic expect_residue(input string what, input real level, input int d);
        real want;
        want = 4.0 * level - d * VREF;
        want = (want > SWING) ? SWING : (want < -SWING) ? -SWING : want;
        checks++;
        if (!(magnitude(residue - want) <= RESIDUE_TOLERANCE))
            fail($sformatf("%s: residue %.9f V, expected %.9f V", what, residue, want));
    endtask

    task automatic expect_decisions(input string what, input int d);
        checks++;
        if (model_dec !== thermometer(d + 3))
            fail($sformatf("%s: comparators gave %b, expected %b", what, model_dec, thermometer(d + 3)));
    endtask

    // Whatever a disturbed latch edge took, code must be a code, the selects must sum to its D with no unit on
    // both references, and the residue must follow the selects.
    task automatic expect_consistent(input string what, input real level);
        int d;
        checks++;
        if ((^code) === 1'bx || code > 3'd6) begin
            fail($sformatf("%s: code %b is no code", what, code));
            return;
        end
        d = int'(code) - 3;
        $display("%s: code %0d", what, code);
        check_d($sformatf("%s, selects against code %0d", what, code), d, 1'b0);
        expect_residue($sformatf("%s, residue against code %0d", what, code), level, d);
    endtask

    // One conversion with the clock generator's phases
    // track from 0 to 96 ns, strobe at 96.5, latch at 98.5 and amplify from 100 to 197 ns; the residue is read at
    // 197.5 ns. strobe_lead moves strobe up to the latch edge, where a lead of 0 puts both in one timestep.
    task automatic convert(input real level, input realtime strobe_lead);
        vin = level;
        track = 1'b1;
        #96.0 track = 1'b0;
        #(2.5 - strobe_lead) strobe = 1'b1;
        if (strobe_lead > 0.0)
            #(strobe_lead);
        latch = 1'b1;
        #1.5 amplify = 1'b1;
        #2.0 strobe = 1'b0;
        latch = 1'b0;
        #95.0 amplify = 1'b0;
        #0.5;
    endtask

    task automatic finish_period;
        #2.5;
    endtask

    // A conversion on the model's own decisions, checked all through
    task automatic checked(input string what, input real level);
        int d;
        d = input_d(level);
        use_given = 1'b0;
        convert(level, 2.0);
        expect_decisions(what, d);
        expect_d(what, d);
        expect_residue(what, level, d);
        finish_period();
    endtask

    // A conversion with a pattern placed on dec in place of the comparators
    task automatic checked_pattern(input string what, input logic [5:0] decisions);
        int d;
        real level;
        d = cleaned_d(decisions);
        level = input_for(d);
        use_given = 1'b1;
        given_dec = decisions;
        convert(level, 2.0);
        check_d(what, d, is_thermometer(decisions) || next_to_thermometer(decisions));
        expect_residue(what, level, d);
        finish_period();
        use_given = 1'b0;
    endtask

    initial begin
        string parameters;
        int patterns;
        logic [5:0] bubbled;
        real level;
        realtime lead;

        if (!$value$plusargs("model_parameters=%s", parameters))
            $fatal(1, "logic_tb: needs +model_parameters=FILE");

        // Reset, then an idle conversion
        #10 rst_n = 1'b1;
        #10 checked("first conversion", 0.05);

        // Thermometer codes from the comparators, three inputs a code
        for (int d = -3; d <= 3; d++)
            for (int k = 0; k < 3; k++) begin
                level = (d == -3) ? -0.52 - 0.08 * k : LOWEST_THRESHOLD + THRESHOLD_STEP * (d + 2) + 0.02 + 0.08 * k;
                checked($sformatf("vin %.2f V", level), level);
            end

        // Thermometer codes on dec
        for (int ones = 0; ones <= 6; ones++)
            checked_pattern($sformatf("thermometer %b on dec", thermometer(ones)), thermometer(ones));

        // Single bubbles: one bit of a thermometer code flipped, where that is no thermometer code
        for (int ones = 0; ones <= 6; ones++)
            for (int k = 0; k < 6; k++) begin
                bubbled = thermometer(ones) ^ (6'b1 << k);
                if (!is_thermometer(bubbled))
                    checked_pattern($sformatf("thermometer %b with bit %0d flipped", thermometer(ones), k), bubbled);
            end

        // Every other pattern
        patterns = 0;
        for (int pattern = 0; pattern < 64; pattern++)
            if (!is_thermometer(6'(pattern)) && !next_to_thermometer(6'(pattern))) begin
                checked_pattern($sformatf("pattern %b", 6'(pattern)), 6'(pattern));
                patterns++;
            end

        // Reset in amplify
        fork
            convert(0.35, 2.0);
            begin
                #110.0 expect_d("before reset in amplify", 2);
                #10.0 rst_n = 1'b0;
                #0.01 expect_d("reset in amplify", 0);
                #70.0 rst_n = 1'b1;
            end
        join
        expect_d("after reset in amplify", 0);
        finish_period();
        checked("after reset in amplify, next conversion", -0.45);

        // Reset between strobe and latch, held over the latch edge
        checked("before reset at strobe", -0.7);
        fork
            convert(0.65, 2.0);
            begin
                #97.5 rst_n = 1'b0;
                #0.01 expect_d("reset between strobe and latch", 0);
                #1.5 expect_d("latch edge in reset", 0);
                #50.0 rst_n = 1'b1;
            end
        join
        expect_d("after reset over the latch edge", 0);
        finish_period();
        checked("after reset over the latch edge, next conversion", 0.65);

        // Reset pulse between strobe and latch, released before the edge
        fork
            convert(-0.25, 2.0);
            begin
                #97.0 rst_n = 1'b0;
                #0.01 expect_d("reset pulse between strobe and latch", 0);
                #0.99 rst_n = 1'b1;
            end
        join
        expect_d("latch edge 0.5 ns after a reset pulse", -1);
        expect_residue("latch edge 0.5 ns after a reset pulse", -0.25, -1);
        finish_period();
        checked("after a reset pulse", 0.15);

        // Comparators strobed in the latch edge's own timestep, and 0.2 ns ahead of it
        checked("before strobe with latch", 0.15);
        convert(0.45, 0.0);
        expect_consistent("strobe with latch", 0.45);
        finish_period();
        checked("after strobe with latch", -0.45);
        convert(-0.25, 0.2);
        expect_consistent("strobe 0.2 ns before latch", -0.25);
        finish_period();
        checked("after strobe 0.2 ns before latch", 0.25);

        // dec moving up to and within the latch edge's timestep
        for (int k = 0; k < 3; k++) begin
            lead = (k == 0) ? 0.3 : (k == 1) ? 0.05 : 0.0;
            checked($sformatf("before dec moving %.2f ns before latch", lead), 0.7);
            use_given = 1'b1;
            given_dec = 6'b111111;
            fork
                convert(-0.3, 2.0);
                begin
                    #97.0 given_dec = 6'b011111;
                    #0.6 given_dec = 6'b010101;
                    #(0.9 - lead) given_dec = 6'b000100;
                    given_dec = 6'b000001;
                end
            join
            expect_consistent($sformatf("dec moving %.2f ns before latch", lead), -0.3);
            finish_period();
            use_given = 1'b0;
            checked($sformatf("after dec moving %.2f ns before latch", lead), -0.3);
        end

        $display("patterns = %0d", patterns);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

// Reset test of the decision logic in Icarus: no output bit may be x or z once reset is asserted.

`timescale 1ns / 1ps

module logic_reset_tb;

    // Every input starts unknown, and dec floats until the comparators are connected
    real        vin = 0.0;
    logic       track = 1'bx;
    logic       strobe = 1'bx;
    logic       amplify = 1'bx;
    logic       latch = 1'bx;
    logic       rst_n = 1'bx;
    logic       connected = 1'b0;
    logic [5:0] model_dec;
    wire  [5:0] dec;
    logic [2:0] dp;
    logic [2:0] dn;
    logic [2:0] code;
    real        residue;
    real        common;

    logic watching = 1'b0;
    int   samples = 0;
    int   bits = 0;
    int   unknowns = 0;

    assign dec = connected ? model_dec : 6'bz;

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
        .dec   (dec),
        .dp    (dp),
        .dn    (dn),
        .code  (code)
    );

    // Bit by bit with ===, because Icarus 13 gives a false 1 for $isunknown of a concatenation inside an
    // automatic task.
    function automatic int unknown_bits(input logic [5:0] value, input int width);
        int count;
        count = 0;
        for (int k = 0; k < width; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string what);
        int found;
        found = unknown_bits(6'(dp), 3) + unknown_bits(6'(dn), 3) + unknown_bits(6'(code), 3)
                + unknown_bits(model_dec, 6);
        samples++;
        bits += 15;
        if (found > 0) begin
            unknowns += found;
            $display("at %.2f ns, %s: %0d unknown bits, code %b dp %b dn %b dec %b", $realtime, what, found, code,
                     dp, dn, model_dec);
        end
    endtask

    // Every 0.25 ns from reset on, as well as at the marked instants
    always #0.25
        if (watching)
            sample("periodic");

    task automatic convert(input real level);
        vin = level;
        track = 1'b1;
        #96.0 track = 1'b0;
        #0.5 strobe = 1'b1;
        #2.0 latch = 1'b1;
        #1.5 amplify = 1'b1;
        #2.0 strobe = 1'b0;
        latch = 1'b0;
        #95.0 amplify = 1'b0;
        #3.0;
    endtask

    initial begin
        string parameters;
        if (!$value$plusargs("model_parameters=%s", parameters))
            $fatal(1, "logic_reset_tb: needs +model_parameters=FILE");

        // Reset from the unknown state
        #5.0 rst_n = 1'b0;
        #0.01 sample("at reset");
        watching = 1'b1;

        // Latch edges in reset, with dec floating and then unknown
        #2.0 latch = 1'b0;
        #2.0 latch = 1'b1;
        #0.01 sample("latch edge in reset, dec floating");
        #1.0 latch = 1'b0;
        force dec = 6'bx;
        #2.0 latch = 1'b1;
        #0.01 sample("latch edge in reset, dec unknown");
        #1.0 latch = 1'b0;
        release dec;

        // Phases known, comparators connected, then release
        #2.0 track = 1'b1;
        strobe = 1'b0;
        amplify = 1'b0;
        #2.0 connected = 1'b1;
        #0.01 sample("comparators connected");
        #5.0 rst_n = 1'b1;
        #0.01 sample("released");

        // A few conversions after release
        convert(0.65);
        convert(-0.45);
        convert(0.05);
        convert(-0.75);
        convert(0.35);
        sample("end");

        $display("samples = %0d", samples);
        $display("bits = %0d", bits);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule

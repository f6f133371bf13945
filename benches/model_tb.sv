// Conversion bench of the stage model: one line of input a conversion, one line of result.
//
// Each stimulus line holds the differential input and a decision count D from -3 to 3, or 9 where the model's
// own comparators decide. A given D reaches the logic as its thermometer, in place of the comparators.

`timescale 1ns / 1ps

module model_tb;

    localparam realtime PERIOD = 200.0;

    real        vin = 0.0;
    logic       track = 1'b1;
    logic       strobe = 1'b0;
    logic       latch = 1'b0;
    logic       amplify = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] model_dec;
    logic [5:0] given_dec;
    logic       use_given = 1'b0;
    logic [2:0] dp;
    logic [2:0] dn;
    logic [2:0] code;
    real        residue;
    real        common;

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

    // One conversion with the phases of the clock generator
    // phi1 and track from 0 to 96 ns, strobe at 96.5, latch at 98.5, phi2 from 100 to 197 ns.
    task automatic convert(input real level, input int decisions, output int code_out, output real residue_out);
        vin = level;
        use_given = (decisions != 9);
        for (int k = 0; k < 6; k++)
            given_dec[k] = (k < decisions + 3);
        track = 1'b1;
        #96.0 track = 1'b0;
        #0.5 strobe = 1'b1;
        #2.0 latch = 1'b1;
        #1.5 amplify = 1'b1;
        #2.0 strobe = 1'b0;
        latch = 1'b0;
        #95.0 amplify = 1'b0;
        #0.5;
        code_out = code;
        residue_out = residue;
        #2.5;
    endtask

    initial begin
        string stimulus_path;
        string output_path;
        int stimulus;
        int results;
        int count;
        int index;
        real level;
        int decisions;
        int code_out;
        real residue_out;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", output_path))
            $fatal(1, "model_tb: needs +stimulus=FILE and +results=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "model_tb: cannot open %s", stimulus_path);
        results = $fopen(output_path, "w");
        if (results == 0)
            $fatal(1, "model_tb: cannot write %s", output_path);

        // Reset, then one idle conversion
        #10 rst_n = 1'b1;
        convert(0.0, 0, code_out, residue_out);

        index = 0;
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%f %d\n", level, decisions);
            if (count != 2) begin
                if ($feof(stimulus))
                    break;
                $fatal(1, "model_tb: unreadable stimulus line %0d", index);
            end
            if (decisions != 9 && (decisions < -3 || decisions > 3))
                $fatal(1, "model_tb: D = %0d at line %0d", decisions, index);
            convert(level, decisions, code_out, residue_out);
            $fdisplay(results, "%0d %.9e %0d %.9e", index, level, code_out, residue_out);
            index++;
        end
        $fclose(results);
        $display("conversions = %0d", index);
        $finish(0);
    end

endmodule

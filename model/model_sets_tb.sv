// =============================================================================
// model_sets_tb.sv    Model VOUT over temperature for mismatch sets
// =============================================================================

`timescale 1ns/1ps

module model_sets_tb;

    // -------------------------------------------------------------------------
    // Sets
    // -------------------------------------------------------------------------

    // Each line of +sets=FILE holds offset_a slope_a offset_b slope_b. With
    // both gates closed VOUT at DC is the mean of the two branches.
    logic       clk = 1'b0;
    logic [3:0] wcode = 4'd7;

    mocir_model dut (
        .clk    (clk),
        .rst_n  (1'b0),
        .wcode  (wcode),
        .hold_a (1'b0),
        .hold_b (1'b0),
        .iso_a  (),
        .iso_b  ()
    );

    string path;
    string line;
    int    file;
    int    count;
    int    index;
    real   values [0:3];
    real   level;
    real   lowest;
    real   highest;
    real   sum;

    initial begin
        #0.05;
        if (!$value$plusargs("sets=%s", path))
            $fatal(1, "model_sets_tb: no +sets=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_sets_tb: cannot open %s", path);

        index = 0;
        while ($fgets(line, file) != 0) begin
            count = $sscanf(line, "%g %g %g %g", values[0], values[1], values[2], values[3]);
            if (count != 4)
                $fatal(1, "model_sets_tb: bad line: %s", line);
            dut.offset_a = values[0];
            dut.slope_a  = values[1];
            dut.offset_b = values[2];
            dut.slope_b  = values[3];

            lowest  = 1.0e9;
            highest = -1.0e9;
            sum     = 0.0;
            for (int celsius = -40; celsius <= 125; celsius += 5) begin
                level   = 0.5 * (dut.branch_level(0, celsius) + dut.branch_level(1, celsius));
                lowest  = (level < lowest)  ? level : lowest;
                highest = (level > highest) ? level : highest;
                sum    += level;
            end
            $display("set %0d %.4f %.5f %.7f", index, (highest - lowest) / (sum / 34.0 * 165.0) * 1.0e6,
                     (dut.branch_level(0, 27.0) - dut.branch_level(1, 27.0)) * 1.0e3,
                     0.5 * (dut.branch_level(0, 27.0) + dut.branch_level(1, 27.0)));
            index += 1;
        end
        $display("sets_done = %0d", index);
        $finish;
    end

endmodule

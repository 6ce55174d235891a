// =============================================================================
// model_tb.sv    Model runs for the model bench and records
// =============================================================================

`timescale 1ns/1ps

module model_tb;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------

    // The strike is timed as in the strike bench: reset released at 0.2 us,
    // the strike at 0.5 us, and the peak taken up to 10 ns before the next
    // slot, against VOUT 10 ns before the strike.
    int  branch    = 0;
    int  node      = 0;
    int  sign      = 0;
    int  code      = 7;
    real charge_fc = 200.0;
    real corner_c  = 27.0;
    real t_strike  = 500.0;
    real gap_ns    = 9000.0;

    logic       clk;
    logic       rst_n;
    logic [3:0] wcode;
    logic       hold;

    mocir_model dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .wcode  (wcode),
        .hold_a (hold),
        .hold_b (hold),
        .iso_a  (),
        .iso_b  ()
    );

    // -------------------------------------------------------------------------
    // Clock, 16 MHz
    // -------------------------------------------------------------------------

    bench_clock clock (.run(1'b1), .clk(clk));

    // -------------------------------------------------------------------------
    // Temperature curve
    // -------------------------------------------------------------------------

    task automatic temperature_curve();
        real level;
        real lowest;
        real highest;
        real sum;
        int  points;

        lowest  = 1.0e9;
        highest = -1.0e9;
        sum     = 0.0;
        points  = 0;
        for (int celsius = -40; celsius <= 125; celsius += 5) begin
            level = dut.core_level(celsius);
            lowest  = (level < lowest)  ? level : lowest;
            highest = (level > highest) ? level : highest;
            sum    += level;
            points += 1;
        end
        $display("model_tc_box_ppm_per_c = %.4f", (highest - lowest) / (sum / points * 165.0) * 1.0e6);
        $display("model_vout_cold_v = %.6f", dut.core_level(-40.0));
        $display("model_vout_hot_v = %.6f", dut.core_level(125.0));
        $display("model_vout_v = %.6f", dut.core_level(corner_c));
    endtask

    // -------------------------------------------------------------------------
    // Trace
    // -------------------------------------------------------------------------

    // With +trace=FILE, time, VOUT, both buffered branches and both gate
    // enables every 5 ns.
    string trace_file;
    int    trace;

    initial begin
        trace = 0;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            if (trace == 0)
                $fatal(1, "model_tb: cannot open %s", trace_file);
            forever begin
                #5.0;
                $fdisplay(trace, "%.3f %.7f %.7f %.7f %0d %0d", $realtime, dut.vout, dut.vbuf_a,
                          dut.vbuf_b, dut.en_a, dut.en_b);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Strike
    // -------------------------------------------------------------------------

    real level;
    real peak;
    real t_open;
    real t_close;
    real t_back;
    logic en_seen;
    logic trip_seen;

    initial begin
        void'($value$plusargs("branch=%d", branch));
        void'($value$plusargs("node=%d", node));
        void'($value$plusargs("sign=%d", sign));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("charge_fc=%g", charge_fc));
        void'($value$plusargs("temp=%g", corner_c));
        void'($value$plusargs("gap_ns=%g", gap_ns));

        wcode = code[3:0];
        hold  = 1'b0;
        rst_n = 1'b0;
        #0.1;
        temperature_curve();

        #(200.0 - 0.1);
        rst_n = 1'b1;

        #(t_strike - 10.0 - 200.0);
        level = dut.vout;
        #10.0;
        dut.strike(branch, node, sign, charge_fc);

        peak      = 0.0;
        t_open    = -1.0;
        t_close   = -1.0;
        t_back    = -1.0;
        en_seen   = 1'b1;
        trip_seen = 1'b0;
        while ($realtime < t_strike + gap_ns - 10.0) begin
            #0.1;
            if ((dut.vout - level) > peak)  peak = dut.vout - level;
            if ((level - dut.vout) > peak)  peak = level - dut.vout;
            if (branch == 0) begin
                if (en_seen && !dut.en_a && t_open < 0.0) t_open = $realtime;
                if (!en_seen && dut.en_a && t_close < 0.0) t_close = $realtime;
                en_seen = dut.en_a;
                if (trip_seen && !(dut.hi_a | dut.lo_a) && t_close < 0.0) t_back = $realtime;
                trip_seen = dut.hi_a | dut.lo_a;
            end else begin
                if (en_seen && !dut.en_b && t_open < 0.0) t_open = $realtime;
                if (!en_seen && dut.en_b && t_close < 0.0) t_close = $realtime;
                en_seen = dut.en_b;
                if (trip_seen && !(dut.hi_b | dut.lo_b) && t_close < 0.0) t_back = $realtime;
                trip_seen = dut.hi_b | dut.lo_b;
            end
        end

        $display("model_level_v = %.6f", level);
        $display("model_peak_dev_mv = %.4f", peak * 1.0e3);
        if (t_open >= 0.0)
            $display("model_detect_ns = %.3f", t_open - t_strike);
        if (t_close >= 0.0 && t_back >= 0.0)
            $display("model_reclose_ns = %.3f", t_close - t_back);
        $finish;
    end

endmodule

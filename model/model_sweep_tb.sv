// =============================================================================
// model_sweep_tb.sv    Model strike sweep over nodes and signs
// =============================================================================

`timescale 1ns/1ps

module model_sweep_tb;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------

    // Every node and sign of branch A in turn, at one window code, each strike
    // gap_ns after the last and judged as the strike bench judges its own.
    localparam int NODES = 15;

    int  code      = 7;
    real charge_fc = 200.0;
    real gap_ns    = 9000.0;

    logic       clk;
    logic       rst_n;
    logic [3:0] wcode;

    mocir_model dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .wcode  (wcode),
        .hold_a (1'b0),
        .hold_b (1'b0),
        .iso_a  (),
        .iso_b  ()
    );

    // -------------------------------------------------------------------------
    // Clock, 16 MHz
    // -------------------------------------------------------------------------

    bench_clock clock (.run(1'b1), .clk(clk));

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    real  level;
    real  peak;
    real  t_strike;
    real  t_open;
    real  t_close;
    logic en_seen;
    logic settled;

    initial begin
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("charge_fc=%g", charge_fc));
        void'($value$plusargs("gap_ns=%g", gap_ns));
        wcode = code[3:0];
        rst_n = 1'b0;
        #200.0;
        rst_n = 1'b1;
        #290.0;

        for (int node = 0; node < NODES; node++)
            for (int sign = 0; sign < 2; sign++) begin
                level    = dut.vout;
                settled  = dut.en_a && dut.en_b;
                #10.0;
                t_strike = $realtime;
                dut.strike(0, node, sign, charge_fc);

                peak    = 0.0;
                t_open  = -1.0;
                t_close = -1.0;
                en_seen = 1'b1;
                while ($realtime < t_strike + gap_ns - 10.0) begin
                    #0.1;
                    if ((dut.vout - level) > peak) peak = dut.vout - level;
                    if ((level - dut.vout) > peak) peak = level - dut.vout;
                    if (en_seen && !dut.en_a && t_open < 0.0)   t_open = $realtime;
                    if (!en_seen && dut.en_a && t_close < 0.0) t_close = $realtime;
                    en_seen = dut.en_a;
                end

                // A strike that never isolates its branch prints a detection
                // time of -1.
                $display("strike %0d %0d %0d %.4f %.3f %.3f %0d", code, node, sign, peak * 1.0e3,
                         (t_open < 0.0) ? -1.0 : t_open - t_strike,
                         (t_close < 0.0) ? -1.0 : t_close - t_strike, settled);
            end
        $display("sweep_done = 1");
        $finish;
    end

endmodule

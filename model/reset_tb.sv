// =============================================================================
// reset_tb.sv    Sequencer outputs known from reset on
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam int  EVENTS     = 20000;
    localparam int  REPORTED   = 10;

    int activity_seed = 7;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic clk;
    logic clock_run;
    logic rst_n;
    logic hi_a;
    logic lo_a;
    logic hi_b;
    logic lo_b;
    logic hi_d;
    logic lo_d;
    logic ok_a;
    logic ok_b;
    wire  iso_a;
    wire  iso_b;

    mocir_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .hi_a  (hi_a),
        .lo_a  (lo_a),
        .hi_b  (hi_b),
        .lo_b  (lo_b),
        .hi_d  (hi_d),
        .lo_d  (lo_d),
        .ok_a  (ok_a),
        .ok_b  (ok_b),
        .iso_a (iso_a),
        .iso_b (iso_b)
    );

    // -------------------------------------------------------------------------
    // Clock, 16 MHz
    // -------------------------------------------------------------------------

    bench_clock clock (.run(clock_run), .clk(clk));

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    // Counted on every output event, so that a glitch to X counts, and
    // every nanosecond, so that an X that never moves counts too.
    logic armed;
    int   unknowns;

    function automatic logic known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic observe();
        if (armed && !(known(iso_a) && known(iso_b))) begin
            unknowns = unknowns + 1;
            if (unknowns <= REPORTED)
                $display("unknown iso_a %b iso_b %b at %.3f ns", iso_a, iso_b, $realtime);
        end
    endtask

    always @(iso_a or iso_b) observe();
    always #1 observe();

    // Gate activity
    int opened_a;
    int opened_b;

    always @(posedge iso_a) opened_a = opened_a + 1;
    always @(posedge iso_b) opened_b = opened_b + 1;

    // -------------------------------------------------------------------------
    // Activity
    // -------------------------------------------------------------------------

    task automatic draw(input int span, output int value);
        value = $unsigned($random(activity_seed)) % span;
    endtask

    // One random event: a trip or diff comparator toggles, or less often a
    // running flag, the clock or a short reset pulse.
    task automatic random_event(input logic resets);
        int choice;
        int wait_ps;
        int width_ps;

        draw(8, choice);
        if (choice == 0)
            draw(2000, wait_ps);
        else
            draw(150000, wait_ps);
        #(wait_ps / 1000.0);

        draw(100, choice);
        if (choice < 72) begin
            draw(6, choice);
            case (choice)
                0: hi_a = !hi_a;
                1: lo_a = !lo_a;
                2: hi_b = !hi_b;
                3: lo_b = !lo_b;
                4: hi_d = !hi_d;
                default: lo_d = !lo_d;
            endcase
        end else if (choice < 92) begin
            draw(2, choice);
            if (choice == 0)
                ok_a = !ok_a;
            else
                ok_b = !ok_b;
        end else if (choice < 97) begin
            clock_run = !clock_run;
        end else if (resets) begin
            draw(100000, width_ps);
            rst_n = 1'b0;
            #(width_ps / 1000.0 + 0.001);
            rst_n = 1'b1;
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // The flops power up unknown, and the count starts 1 ps after reset is
    // asserted.
    initial begin
        armed     = 1'b0;
        unknowns  = 0;
        opened_a  = 0;
        opened_b  = 0;
        clock_run = 1'b1;
        rst_n     = 1'b1;
        {hi_a, lo_a, hi_b, lo_b, hi_d, lo_d} = 6'b0;
        {ok_a, ok_b} = 2'b11;

        #100;
        $display("before reset iso_a %b iso_b %b", iso_a, iso_b);
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;

        // Activity under reset
        repeat (200) random_event(1'b0);
        clock_run = 1'b1;
        rst_n     = 1'b1;

        // Activity after release
        repeat (EVENTS) random_event(1'b1);

        // Reset again
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        repeat (200) random_event(1'b0);

        $display("gates opened %0d times on A and %0d times on B", opened_a, opened_b);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

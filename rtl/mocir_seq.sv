// =============================================================================
// mocir_seq.sv    Isolation sequencer for the two MOCIR branches
// =============================================================================

module mocir_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic hi_a,
    input  logic lo_a,
    input  logic hi_b,
    input  logic lo_b,
    input  logic hi_d,
    input  logic lo_d,
    input  logic ok_a,
    input  logic ok_b,
    output logic iso_a,
    output logic iso_b
);

    localparam logic [2:0] LAST_COUNT = 3'd6;
    localparam logic [5:0] LAST_BOTH  = 6'd63;

    logic [1:0] trip;
    logic [1:0] iso;
    logic [1:0] ok;
    logic [1:0] dead;
    logic       diff;
    logic       both_dead;
    logic       clock_enable;
    logic       gated_clk;
    logic [5:0] both_count;
    logic       release_both;

    assign trip  = {hi_b | lo_b, hi_a | lo_a};
    assign diff  = hi_d | lo_d;
    assign ok    = {ok_b, ok_a};
    assign iso_a = iso[0];
    assign iso_b = iso[1];

    // Running flags
    // A core that is down while the other runs is isolated whatever the
    // windows say, because its unbiased buffer follows VOUT and no window
    // can see it. Both down is a start-up or brown-out: both stay closed.
    assign dead      = ~ok & {ok[0], ok[1]};
    assign both_dead = !ok_a & !ok_b;

    // Clock gate
    // Opening needs no clock, so the counters only run while a gate is open,
    // a trip is high or a release has to end.
    assign clock_enable = (|iso) | (|trip) | release_both;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // Both-open release
    // With both gates open and both trips held high no window rule closes
    // either, so on the 64th cycle with both open a one-cycle release
    // closes both and the rules start again. A dead branch stays open.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            both_count   <= '0;
            release_both <= 1'b0;
        end else begin
            release_both <= iso[0] & iso[1] & (both_count == LAST_BOTH);
            if (iso[0] & iso[1] & !release_both)
                both_count <= both_count + 6'd1;
            else
                both_count <= '0;
        end
    end

    for (genvar x = 0; x < 2; x++) begin : branch
        localparam int Y = 1 - x;

        logic       open_now;
        logic       close_now;
        logic       arm_n;
        logic       sync_first;
        logic       settled;
        logic [2:0] count;
        logic       reclose;

        // Asynchronous open and close
        // close_now covers reset, both cores down, the both-open release, the
        // other branch tripping with diff while this one is back inside its
        // window, and both trips without diff (both branches agree, so VOUT
        // is the one that is off). Only reset closes a dead branch.
        assign close_now = !rst_n
                         | both_dead
                         | (!dead[x] & release_both)
                         | (!dead[x] & trip[Y] & diff & !trip[x])
                         | (!dead[x] & trip[x] & trip[Y] & !diff);
        assign open_now  = (dead[x] | (trip[x] & diff & (!trip[Y] | iso[Y])))
                         & !close_now;

        // Re-entry synchroniser
        // Every trip pulse, and a dead core, clears it at once; release is
        // synchronous.
        assign arm_n = rst_n & !trip[x] & !dead[x];

        always_ff @(posedge gated_clk or negedge arm_n) begin
            if (!arm_n) begin
                sync_first <= 1'b0;
                settled    <= 1'b0;
            end else begin
                sync_first <= 1'b1;
                settled    <= sync_first;
            end
        end

        // Hold count
        // settled rises on the second edge after re-entry and the gate
        // recloses on the ninth, 500 to 562.5 ns after re-entry at 16 MHz.
        always_ff @(posedge gated_clk or negedge arm_n) begin
            if (!arm_n)
                count <= '0;
            else if (!(settled & iso[x]))
                count <= '0;
            else
                count <= count + 3'd1;
        end

        assign reclose = settled & iso[x] & (count == LAST_COUNT);

        // Isolation flop
        // The kit's set-reset flop lets SET_B win, so open_now is already
        // masked by close_now above.
        sg13g2_sdfbbp_1 isolation (
            .Q       (iso[x]),
            .Q_N     (),
            .CLK     (gated_clk),
            .D       (iso[x] & !reclose),
            .RESET_B (!close_now),
            .SCD     (1'b0),
            .SCE     (1'b0),
            .SET_B   (!open_now)
        );
    end

endmodule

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
    output logic iso_a,
    output logic iso_b
);

    localparam logic [2:0] LAST_COUNT = 3'd6;

    logic [1:0] trip;
    logic [1:0] iso;
    logic       diff;
    logic       clock_enable;
    logic       gated_clk;

    assign trip  = {hi_b | lo_b, hi_a | lo_a};
    assign diff  = hi_d | lo_d;
    assign iso_a = iso[0];
    assign iso_b = iso[1];

    // Clock gate
    // Opening needs no clock, so the counters only run while a gate is open
    // or a trip is high.
    assign clock_enable = (|iso) | (|trip);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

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
        // close_now covers reset, the other branch tripping with diff while
        // this one is back inside its window, and both trips without diff
        // (both branches agree, so VOUT is the one that is off).
        assign close_now = !rst_n
                         | (trip[Y] & diff & !trip[x])
                         | (trip[x] & trip[Y] & !diff);
        assign open_now  = trip[x] & diff & (!trip[Y] | iso[Y]) & !close_now;

        // Re-entry synchroniser
        // Every trip pulse clears it at once; release is synchronous.
        assign arm_n = rst_n & !trip[x];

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

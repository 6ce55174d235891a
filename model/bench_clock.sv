// =============================================================================
// bench_clock.sv    16 MHz bench clock of the model's testbenches
// =============================================================================

`timescale 1ns/1ps

// First rising edge at 10.25 ns, as the transistor benches' clock. Clearing
// run drops the rising edges and keeps the phase.
module bench_clock (
    input  logic run,
    output logic clk
);

    localparam real PERIOD     = 62.5;
    localparam real FIRST_EDGE = 10.25;

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            if (run)
                clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

endmodule

// ----------------------------------------------------------------------
// qrate_source.sv  quarter-rate PRBS7 source for the lane benches
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// Stands in for clk_q and data_q of the macro. A 1 Gb/s PRBS7 stream is
// decimated by four, and each kept bit is launched LAUNCH_NS after clk_q
// falls. The controls are sampled at that falling edge.
module qrate_source #(
    parameter real UI_NS     = 1.0,
    parameter real LAUNCH_NS = 0.16
) (
    input  logic flip,          // invert the bit launched at this edge
    input  logic slip,          // drop one serial bit before this edge's bit
    input  logic stuck_low,
    input  logic stuck_high,
    output logic clk_q,
    output logic data_q
);

    // ------------------------------------------------------------------
    // Quarter-rate clock
    // ------------------------------------------------------------------
    initial begin
        clk_q = 1'b0;
        forever #(2.0 * UI_NS) clk_q = ~clk_q;
    end

    // ------------------------------------------------------------------
    // Serial PRBS7, x^7 + x^6 + 1, every fourth bit kept
    // ------------------------------------------------------------------
    logic [6:0] serial = 7'h7F;
    logic       launched;

    function automatic logic [6:0] advance(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    initial data_q = 1'b0;

    always @(negedge clk_q) begin
        if (slip) serial = advance(serial);
        launched = serial[6];
        repeat (4) serial = advance(serial);
        if (stuck_low)       launched = 1'b0;
        else if (stuck_high) launched = 1'b1;
        else if (flip)       launched = ~launched;
        #(LAUNCH_NS) data_q = launched;
    end

endmodule

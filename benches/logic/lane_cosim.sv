// ----------------------------------------------------------------------
// lane_cosim.sv  lane_test behind one input and one output vector
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// The pins go in two vectors because vlnggen reorders separate ports.
// d_cosim maps the first net of each list to the top bit.
module lane_cosim (
    input  logic [5:0] pins_in,     // rst_n clk_q data_q chk_en scan_clk scan_en
    output logic [1:0] pins_out     // scan_out div64_out
);

    lane_test lane (
        .rst_n     (pins_in[5]),
        .clk_q     (pins_in[4]),
        .data_q    (pins_in[3]),
        .chk_en    (pins_in[2]),
        .scan_clk  (pins_in[1]),
        .scan_en   (pins_in[0]),
        .scan_out  (pins_out[1]),
        .div64_out (pins_out[0])
    );

endmodule

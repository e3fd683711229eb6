// ----------------------------------------------------------------------
// quarter_rate.sv  clk_q at a quarter of the ring, data_q
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module quarter_rate (
  input  logic rclk,
  input  logic rdata,
  output logic clk_q,
  output logic data_q
);
  logic half;

  initial begin
    half   = 1'b0;
    clk_q  = 1'b0;
    data_q = 1'b0;
  end

  // divide by 4 on the sampling edge
  always @(posedge rclk) begin
    half <= ~half;
    if (half) clk_q <= ~clk_q;
  end

  // every fourth retimed bit, launched on the falling edge of clk_q
  always @(negedge clk_q) data_q <= rdata;

endmodule

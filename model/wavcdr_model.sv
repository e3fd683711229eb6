// ----------------------------------------------------------------------
// wavcdr_model.sv  real-number model of the wavcdr loop, top
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module wavcdr_model (
  input  logic   inject,
  output logic   rclk,
  output logic   rdata,
  output logic   clk_q,
  output logic   data_q,
  output logic   data,
  output real    vctrl,
  output longint rdata_index
);
  real        edge_time[5];
  logic [4:0] bits;
  longint     index;
  real        up, down, current, next_update;
  longint     updates;

  prbs7_source source (
    .inject    (inject),
    .data      (data),
    .edge_time (edge_time),
    .bits      (bits),
    .index     (index)
  );

  phase_detector detector (
    .clk           (rclk),
    .edge_time     (edge_time),
    .bits          (bits),
    .index         (index),
    .up            (up),
    .down          (down),
    .retimed       (rdata),
    .retimed_index (rdata_index)
  );

  charge_pump pump (
    .up      (up),
    .down    (down),
    .vctrl   (vctrl),
    .current (current)
  );

  loop_filter filter (
    .current     (current),
    .vctrl       (vctrl),
    .updates     (updates),
    .next_update (next_update)
  );

  ring_oscillator ring (
    .vctrl       (vctrl),
    .updates     (updates),
    .next_update (next_update),
    .clk         (rclk)
  );

  quarter_rate divider (
    .rclk   (rclk),
    .rdata  (rdata),
    .clk_q  (clk_q),
    .data_q (data_q)
  );

endmodule

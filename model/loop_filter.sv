// ----------------------------------------------------------------------
// loop_filter.sv  R1 and C1 to ground, C2 across, solved exactly
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module loop_filter (
  input  real    current,
  output real    vctrl,
  output longint updates,
  output real    next_update
);
  import wavcdr_pkg::*;

  real r1, c1, c2, tau, step;
  real charge, across, held, last;
  bit  ready = 0;

  // ----------------------------------------------------------------------
  // Exact step with a constant current
  // ----------------------------------------------------------------------
  // charge = C1 v1 + C2 vctrl grows with the current, and the drop across
  // R1, vctrl - v1, settles to i tau / C2 with tau = R1 C1 C2 / (C1 + C2).
  task automatic advance();
    real h, settled;
    h       = ($realtime - last) * 1e-12;
    settled = held * tau / c2;
    charge  = charge + held * h;
    across  = settled + (across - settled) * $exp(-h / tau);
    vctrl   = (charge + c1 * across) / (c1 + c2);
    last    = $realtime;
    updates++;
  endtask

  initial begin
    r1      = param("filter_r1_ohm");
    c1      = param("filter_c1_f");
    c2      = param("filter_c2_f");
    step    = param("step_s") * 1e12;
    tau     = r1 * c1 * c2 / (c1 + c2);
    vctrl   = param("vctrl_v");
    charge  = (c1 + c2) * vctrl;
    across  = 0.0;
    held    = current;
    last    = 0.0;
    updates = 0;
    next_update = step;
    ready       = 1;
    forever begin
      #(step);
      next_update = $realtime + step;
      advance();
    end
  end

  // a change of current ends an exact step at that instant
  always @(current) begin
    if (ready) advance();
    held = current;
  end

endmodule

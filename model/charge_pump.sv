// ----------------------------------------------------------------------
// charge_pump.sv  up and down charge against vctrl, leakage
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module charge_pump (
  input  real up,
  input  real down,
  input  real vctrl,
  output real current
);
  import wavcdr_pkg::*;

  Curve up_charge, down_charge;
  real  half_ui, leak, ring_delay;

  // The characterised charge is that of one half-UI pulse, so the current
  // is that charge over half a UI, scaled by the detector's pulse share.
  //
  // The ring's own dead time is applied to the current here rather than
  // in the ring: the filter is linear, so vctrl and the ring follow the
  // delayed current exactly as they would a delayed control input.
  initial begin
    up_charge   = new("pump", "v", "up_c");
    down_charge = new("pump", "v", "down_c");
    half_ui     = 0.5 * param("ui_s");
    leak        = param("pump_leak_a");
    ring_delay  = param("ring_delay_s") * 1e12;
    current     = leak;
  end

  always @(up or down) begin
    real value;
    value = (up * up_charge.at(vctrl) - down * down_charge.at(vctrl)) / half_ui + leak;
    current <= #(ring_delay) value;
  end

endmodule

// ----------------------------------------------------------------------
// phase_detector.sv  multi-point detector, S1 rising and S2 falling
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module phase_detector (
  input  logic       clk,
  input  real        edge_time[5],
  input  logic [4:0] bits,
  input  longint     index,
  output real        up,
  output real        down,
  output logic       retimed,
  output longint     retimed_index
);
  import wavcdr_pkg::*;

  localparam real FAR = 1.0e9;

  Curve   resolution;
  real    offset, up_delay, down_delay;
  logic   s1, s2;
  real    s1_after;

  // ----------------------------------------------------------------------
  // Sampler
  // ----------------------------------------------------------------------
  // A sample at a clock edge takes the bit on the line at edge + offset.
  // early and late are the nearest data transitions on either side of
  // that instant, in ps from it, or FAR where the bit does not change.
  task automatic sample(input real at, output logic value, output longint which,
                        output real early, output real late);
    int slot = 1;
    if (at < edge_time[1] || at >= edge_time[4])
      $fatal(1, "model: sample at %.3f ps is outside the source window", at);
    while (slot < 3 && edge_time[slot + 1] <= at) slot++;
    value  = bits[slot];
    which  = index - 2 + longint'(slot);
    early = bits[slot] != bits[slot - 1] ? edge_time[slot] - at : -FAR;
    late  = bits[slot + 1] != bits[slot] ? edge_time[slot + 1] - at : FAR;
  endtask

  // share of a full pulse for a transition e ps from the decision point,
  // positive for up
  function automatic real share(real e);
    return resolution.at(e);
  endfunction

  initial begin
    resolution = new("pd_curve", "e", "q");
    offset     = param("pd_offset_s") * 1e12;
    up_delay   = param("pd_up_delay_s") * 1e12;
    down_delay = param("pd_down_delay_s") * 1e12;
    up         = 0.0;
    down       = 0.0;
    #0;
    s1            = bits[2];
    s2            = bits[2];
    retimed       = bits[2];
    retimed_index = index;
    s1_after      = FAR;
  end

  // ----------------------------------------------------------------------
  // Rising edge: S1, up during the high half
  // ----------------------------------------------------------------------
  always @(posedge clk) begin
    logic   value;
    longint which;
    real    early, late, portion;
    sample($realtime + offset, value, which, early, late);
    portion = 0.0;
    if (value != s2) portion = share(early) > 0.0 ? share(early) : 0.0;
    s1       <= value;
    s1_after <= late;
    up   <= #(up_delay) portion;
    down <= #(down_delay) 0.0;
  end

  // ----------------------------------------------------------------------
  // Falling edge: S2, the retimed bit, down during the low half
  // ----------------------------------------------------------------------
  always @(negedge clk) begin
    logic   value;
    longint which;
    real    early, late, portion;
    sample($realtime + offset, value, which, early, late);
    portion = 0.0;
    if (value != s1) portion = share(s1_after) < 0.0 ? -share(s1_after) : 0.0;
    s2            <= value;
    retimed       <= value;
    retimed_index <= which;
    down <= #(down_delay) portion;
    up   <= #(up_delay) 0.0;
  end

endmodule

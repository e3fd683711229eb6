// ----------------------------------------------------------------------
// prbs7_source.sv  PRBS7 data at 1 Gb/s with sinusoidal jitter
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module prbs7_source (
  input  logic       inject,
  output logic       data,
  output real        edge_time[5],
  output logic [4:0] bits,
  output longint     index
);
  import wavcdr_pkg::*;

  real    ui, start, amplitude, omega;
  longint newest;
  longint requested, applied;

  // Transition n is centred at start + n UI plus the jitter at that
  // nominal time; data bit n follows transition n.
  function automatic real transition(longint n);
    real nominal = real'(n) * ui;
    return start + nominal + amplitude * $sin(omega * nominal);
  endfunction

  // ----------------------------------------------------------------------
  // Look-ahead window
  // ----------------------------------------------------------------------
  // Slot 2 holds the bit on the line, slots 0, 1 the two before it and
  // slots 3, 4 the two after, so that a sampler may decide on an edge
  // that lies a little after its clock.
  initial begin
    longint k;
    requested = 0;
    applied   = 0;
    ui        = param("ui_s") * 1e12;
    start     = param("data_start_s") * 1e12;
    amplitude = param_or("sj_uipp", 0.0) / 2.0 * ui;
    omega     = 2.0 * 3.14159265358979323846 * param_or("sj_hz", 0.0) * 1e-12;
    k = longint'($floor(-start / ui));
    while (transition(k) > 0.0) k--;
    while (transition(k + 1) <= 0.0) k++;
    for (int j = 0; j < 5; j++) begin
      edge_time[j] = transition(k - 2 + longint'(j));
      bits[j]      = data_bit(k - 2 + longint'(j));
    end
    index  = k;
    newest = k + 2;
    data   = bits[2];
    forever begin
      #(edge_time[3] - $realtime);
      newest++;
      for (int j = 0; j < 4; j++) begin
        edge_time[j] = edge_time[j + 1];
        bits[j]      = bits[j + 1];
      end
      edge_time[4] = transition(newest);
      bits[4]      = data_bit(newest) ^ (requested != applied);
      applied      = requested;
      index++;
      data = bits[2];
    end
  end

  // error injection, inverts the next bit to enter the window
  always @(posedge inject) requested <= requested + 1;

endmodule

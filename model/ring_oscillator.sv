// ----------------------------------------------------------------------
// ring_oscillator.sv  converter and ring, fast path and lags
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module ring_oscillator (
  input  real    vctrl,
  input  longint updates,
  input  real    next_update,
  output logic   clk
);
  import wavcdr_pkg::*;

  localparam int LAGS = 3;

  Curve rate, drift;
  real  gain, gain_point;
  real  shift, start_rate, age, drift_start;
  bit   drifting;
  real  share_now;
  real  lag_share[LAGS], lag_time[LAGS], lag_state[LAGS];
  real  phase, target;
  real  last_time, last_vctrl, last_rate, rate_slope;
  bit   ready = 0;

  // ----------------------------------------------------------------------
  // Control seen by the ring
  // ----------------------------------------------------------------------
  // A share of vctrl acts at once through the load-gate fast path and the
  // rest through first-order lags, some of which may be negative; the
  // shares add up to one. The swept curve is stretched about the lock
  // point by gain, so that its slope there is that of the pulse response:
  // the sweep reads each level while the ring still drifts after its
  // enable, and the pulse response is taken against a run that drifts
  // alike.
  function automatic real control(real now);
    real sum = share_now * now;
    for (int k = 0; k < LAGS; k++) sum += lag_share[k] * lag_state[k];
    return gain_point + gain * (sum - gain_point);
  endfunction

  // cycles per ps; after its enable the ring drifts as its bias settles,
  // so a run that starts age after the enable follows the rest of the drift
  function automatic real frequency();
    real hertz = rate.at(control(vctrl)) + shift;
    if (drifting) hertz += start_rate * (drift.at(age + $realtime * 1e-12) - drift_start);
    return hertz * 1e-12;
  endfunction

  // ----------------------------------------------------------------------
  // Edges
  // ----------------------------------------------------------------------
  // An edge is placed when it falls before the filter's next update,
  // from the phase, its rate and the rate's slope; edges lie at whole
  // cycles (rising) and half cycles (falling) of the phase.
  task automatic place_edges(real horizon);
    real remaining, delay, root;
    forever begin
      remaining = target - phase;
      if (remaining <= 0.0) delay = 0.0;
      else begin
        root  = last_rate * last_rate + 2.0 * rate_slope * remaining;
        delay = root > 0.0 ? 2.0 * remaining / (last_rate + $sqrt(root)) : remaining / last_rate;
      end
      if ($realtime + delay > horizon) break;
      /* verilator lint_off INITIALDLY */
      clk <= #(delay) (target - $floor(target) < 0.25);
      /* verilator lint_on INITIALDLY */
      target += 0.5;
    end
  endtask

  initial begin
    real clock_rise;
    rate       = new("ring", "v", "f");
    gain       = param_or("ring_gain", 1.0);
    gain_point = param_or("ring_gain_v", 0.0);
    age        = param_or("ring_age_s", -1.0);
    drifting   = age >= 0.0 && param_or("ring_drift_points", 0.0) >= 2.0;
    if (drifting) begin
      drift       = new("ring_drift", "t", "f");
      drift_start = drift.at(age);
    end
    share_now  = param("ring_share_now");
    for (int k = 0; k < LAGS; k++) begin
      lag_share[k] = param_or($sformatf("ring_lag_share_%0d", k), 0.0);
      lag_time[k]  = param_or($sformatf("ring_lag_s_%0d", k), 1e-9) * 1e12;
      if (lag_time[k] <= 0.0) $fatal(1, "model: ring_lag_s_%0d must be positive", k);
    end
    last_vctrl = param("vctrl_v");
    for (int k = 0; k < LAGS; k++) lag_state[k] = last_vctrl;
    start_rate = (1.0 + param("frequency_offset")) / param("ui_s");
    shift      = start_rate - rate.at(control(last_vctrl));
    clock_rise = param("clock_rise_s") * 1e12;
    last_rate  = start_rate * 1e-12;
    rate_slope = 0.0;
    last_time  = 0.0;
    phase      = -clock_rise * last_rate;
    target     = $floor(2.0 * phase) / 2.0 + 0.5;

    // The clock starts low, so that time 0 holds no edge; a falling edge
    // still due before the first rising one is left out.
    clk = 1'b0;
    if (target - $floor(target) > 0.25) target += 0.5;
    if (last_rate <= 0.0) $fatal(1, "model: the ring does not run at its start");
    ready      = 1;
    place_edges(param("step_s") * 1e12);
  end

  // ----------------------------------------------------------------------
  // Update at each filter update, vctrl taken as linear in between
  // ----------------------------------------------------------------------
  always @(updates) if (ready) begin
    real h, slope, now_rate;
    h = $realtime - last_time;
    if (h > 0.0) begin
      slope = (vctrl - last_vctrl) / h;
      for (int k = 0; k < LAGS; k++)
        lag_state[k] = vctrl - slope * lag_time[k]
                     + (lag_state[k] - last_vctrl + slope * lag_time[k]) * $exp(-h / lag_time[k]);
    end
    now_rate = frequency();
    if (h > 0.0) begin
      phase += 0.5 * h * (last_rate + now_rate);
      if (h > 1.0) rate_slope = (now_rate - last_rate) / h;
    end
    last_time  = $realtime;
    last_vctrl = vctrl;
    last_rate  = now_rate;
    if (now_rate <= 0.0) $fatal(1, "model: the ring stopped at %.3f ps", $realtime);
    place_edges(next_update);
  end

endmodule

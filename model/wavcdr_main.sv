// ----------------------------------------------------------------------
// wavcdr_main.sv  run harness: clock edges, bit errors, vctrl trace
// ----------------------------------------------------------------------
`timescale 1ps/1fs

module wavcdr_main;
  import wavcdr_pkg::*;

  logic   rclk, rdata, clk_q, data_q, data;
  real    vctrl;
  longint rdata_index;

  string  prefix;
  int     clock_file, trace_file, summary_file;
  real    ui, stop, count_from, trace_every;
  bit     write_clock;
  longint edges, checked, errors, reference;
  longint quarter_edges, quarter_checked, quarter_errors;

  wavcdr_model dut (
    .inject      (1'b0),
    .rclk        (rclk),
    .rdata       (rdata),
    .clk_q       (clk_q),
    .data_q      (data_q),
    .data        (data),
    .vctrl       (vctrl),
    .rdata_index (rdata_index)
  );

  initial begin
    edges     = 0;
    checked   = 0;
    errors    = 0;
    reference = 0;
    quarter_edges   = 0;
    quarter_checked = 0;
    quarter_errors  = 0;
    if (!$value$plusargs("prefix=%s", prefix)) prefix = "model";
    ui          = param("ui_s") * 1e12;
    stop        = param("run_ui") * ui;
    count_from  = param_or("errors_after_ui", -1.0) * ui;
    trace_every = param_or("trace_ui", 10.0) * ui;
    write_clock = param_or("write_clock", 1.0) != 0.0;
    clock_file  = 0;
    if (write_clock) clock_file = $fopen({prefix, "_clock.txt"}, "w");
    trace_file  = $fopen({prefix, "_vctrl.txt"}, "w");
    if ((write_clock && clock_file == 0) || trace_file == 0) $fatal(1, "model: cannot write the %s outputs", prefix);
    #(stop);
    summary_file = $fopen({prefix, "_summary.txt"}, "w");
    if (summary_file == 0) $fatal(1, "model: cannot write %s_summary.txt", prefix);
    $fdisplay(summary_file, "edges %0d", edges);
    $fdisplay(summary_file, "checked %0d", checked);
    $fdisplay(summary_file, "errors %0d", errors);
    $fdisplay(summary_file, "quarter_edges %0d", quarter_edges);
    $fdisplay(summary_file, "quarter_checked %0d", quarter_checked);
    $fdisplay(summary_file, "quarter_errors %0d", quarter_errors);
    $fdisplay(summary_file, "vctrl_end %.9f", vctrl);
    $fdisplay(summary_file, "finished 1");
    $fclose(summary_file);
    if (write_clock) $fclose(clock_file);
    $fclose(trace_file);
    $finish;
  end

  // ----------------------------------------------------------------------
  // Sampling clock edges, ps after release
  // ----------------------------------------------------------------------
  // Times are written in ps with %f, because Verilator's %e keeps only
  // six significant digits.
  always @(posedge rclk) begin
    if (write_clock) $fdisplay(clock_file, "%.4f", $realtime);
    edges <= edges + 1;
  end

  // ----------------------------------------------------------------------
  // Retimed-bit errors
  // ----------------------------------------------------------------------
  // The first retimed bit after count_from fixes the alignment, so a
  // slipped or repeated bit counts as errors from there on.
  always @(posedge rclk) if (count_from >= 0.0 && $realtime >= count_from) begin
    if (checked == 0) reference <= rdata_index;
    if (rdata !== data_bit(checked == 0 ? rdata_index : reference + checked)) errors <= errors + 1;
    checked <= checked + 1;
  end

  // ----------------------------------------------------------------------
  // Quarter-rate interface
  // ----------------------------------------------------------------------
  // data_q must show, 1 ps after the falling edge of clk_q, the retimed
  // bit that rdata held at that edge.
  always @(negedge clk_q) begin
    longint which;
    which = rdata_index;
    quarter_edges <= quarter_edges + 1;
    #1;
    if (count_from >= 0.0 && $realtime >= count_from) begin
      if (data_q !== data_bit(which)) quarter_errors <= quarter_errors + 1;
      quarter_checked <= quarter_checked + 1;
    end
  end

  // ----------------------------------------------------------------------
  // Control voltage at coarse steps
  // ----------------------------------------------------------------------
  initial forever begin
    #0;
    $fdisplay(trace_file, "%.4f %.9f", $realtime, vctrl);
    #(trace_every);
  end

endmodule

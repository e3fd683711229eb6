// ----------------------------------------------------------------------
// wavcdr_pkg.sv  parameter table, curves and PRBS7 of the model
// ----------------------------------------------------------------------
`timescale 1ps/1fs

package wavcdr_pkg;

  // ----------------------------------------------------------------------
  // Parameter table
  // ----------------------------------------------------------------------
  // One "name value" pair a line, '#' starts a comment line. The file is
  // named by +params=FILE and read once, on the first look-up.
  real   values[string];
  bit    loaded = 0;

  function automatic bit is_number(string text);
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "e"
            || text[i] == "E" || text[i] == "+" || text[i] == "-")) return 0;
    return text.len() > 0;
  endfunction

  function automatic void load();
    string path, line, name, text, rest;
    real   value;
    int    handle, number;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) path = "model.par";
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      name = "";
      if ($sscanf(line, "%s", name) < 1 || name.len() == 0 || name[0] == "#") continue;
      if ($sscanf(line, "%s %s", name, text) != 2 || $sscanf(line, "%s %s %s", name, text, rest) == 3
          || !is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);
      values[name] = value;
    end
    $fclose(handle);
    loaded = 1;
  endfunction

  function automatic real param(string name);
    load();
    if (!values.exists(name)) $fatal(1, "model: parameter %s is missing", name);
    return values[name];
  endfunction

  function automatic real param_or(string name, real fallback);
    load();
    return values.exists(name) ? values[name] : fallback;
  endfunction

  // ----------------------------------------------------------------------
  // Characterised curves
  // ----------------------------------------------------------------------
  // Monotone cubic through the points (Fritsch and Carlson), held at the
  // end values outside them: the converter's floor current keeps the ring
  // running below the window, and no pulse changes sign there.
  /* verilator lint_off DECLFILENAME */
  class Curve;
    string name;
    int    count;
    real   x[$];
    real   y[$];
    real   m[$];

    function new(string prefix, string x_name, string y_name);
      real step[$];
      name  = {prefix, "_", y_name};
      count = int'(param({prefix, "_points"}));
      if (count < 2) $fatal(1, "model: %s needs two points or more", name);
      for (int i = 0; i < count; i++) begin
        x.push_back(param($sformatf("%s_%s_%0d", prefix, x_name, i)));
        y.push_back(param($sformatf("%s_%s_%0d", prefix, y_name, i)));
        if (i > 0 && x[i] <= x[i - 1]) $fatal(1, "model: %s points do not rise", name);
      end
      for (int i = 0; i < count - 1; i++) step.push_back((y[i + 1] - y[i]) / (x[i + 1] - x[i]));
      m.push_back(step[0]);
      for (int i = 1; i < count - 1; i++) begin
        if (step[i - 1] * step[i] <= 0) m.push_back(0.0);
        else begin
          real w1 = 2.0 * (x[i + 1] - x[i]) + (x[i] - x[i - 1]);
          real w2 = (x[i + 1] - x[i]) + 2.0 * (x[i] - x[i - 1]);
          m.push_back((w1 + w2) / (w1 / step[i - 1] + w2 / step[i]));
        end
      end
      m.push_back(step[count - 2]);
    endfunction

    function real at(real xq);
      int  i;
      real h, s, s2, s3;
      if (xq <= x[0]) return y[0];
      if (xq >= x[count - 1]) return y[count - 1];
      i = 0;
      while (xq > x[i + 1]) i++;
      h  = x[i + 1] - x[i];
      s  = (xq - x[i]) / h;
      s2 = s * s;
      s3 = s2 * s;
      return (2 * s3 - 3 * s2 + 1) * y[i] + (s3 - 2 * s2 + s) * h * m[i]
           + (-2 * s3 + 3 * s2) * y[i + 1] + (s3 - s2) * h * m[i + 1];
    endfunction
  endclass
  /* verilator lint_on DECLFILENAME */

  // ----------------------------------------------------------------------
  // Data pattern
  // ----------------------------------------------------------------------
  // x^7 + x^6 + 1 from the seed 7F, one period of 127 bits; data bit k is
  // bit (bit_index + k) of it, inverted where the parameter file lists k
  // as flip_0, flip_1 and so on.
  bit      pattern[127];
  bit      pattern_ready = 0;
  longint  pattern_start;
  bit      flipped[longint];

  function automatic void prepare_pattern();
    bit [6:0] state = 7'h7f;
    if (pattern_ready) return;
    for (int i = 0; i < 127; i++) begin
      pattern[i] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    pattern_start = longint'(param("bit_index"));
    for (int i = 0; i < int'(param_or("flip_count", 0)); i++)
      flipped[longint'(param($sformatf("flip_%0d", i)))] = 1;
    pattern_ready = 1;
  endfunction

  function automatic bit data_bit(longint k);
    longint position;
    prepare_pattern();
    position = (pattern_start + k) % 127;
    if (position < 0) position += 127;
    return pattern[int'(position)] ^ (flipped.exists(k) != 0);
  endfunction

endpackage

// Parameters shared by every block model, their file reader and the trajectory solver
`timescale 1ns/1fs

// Every block reads the parameter file again, which gives each the same values because they
// share these variables. The file sorts ahead of the blocks, as Icarus needs a package first.
package alric;
  // Typical values, typed in from tt runs of the model and detector benches on the schematic.
  // pump_leak_a is a budget figure and pump_low_v and pump_high_v the pump's planned range.
  // c2_f carries the oscillator's control input (1.43 pF) beside the filter's own 1.30 pF.
  real vdd = 1.8;
  real pump_up_a = 161.9e-6;
  real pump_dn_a = 161.7e-6;
  real pump_low_v = 0.4;
  real pump_high_v = 1.4;
  real pump_leak_a = 1.0e-9;
  real r_unit_ohm = 909.0;
  real r_switch_ohm = 0.0;
  real c1_f = 50.0e-12;
  real c2_f = 2.73e-12;
  real reset_pulse_s = 262.0e-12;
  real detector_offset_s = -5.9e-12;
  int hold_fb_cycles = 2;
  real wide_window_s = 1.075e-9;
  real div_prop_s = 0.533e-9;
  real div_release_s = 0.489e-9;
  real sampler_offset_s = -11.7e-12;
  real held_shift_v = -0.022;
  real preset_v = 0.886;
  real preset_tau_s = 67.5e-9;
  real start_s = 0.43e-6;
  real lag_share = 0.042;
  real lag_tau_s = 41.0e-9;
  real start_drift_hz = 4.05e6;
  real band_drift_hz = 0.34e6;
  real drift_tau_s = 131.0e-9;

  parameter real NOMINAL_CODE = 38.0;
  parameter real TARGET_HZ = 2.56e9;

  string parameter_file = "";

  // A line of a parameter or tuning file up to its '#' comment or its newline
  function automatic string without_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == 8'h23 || line[i] == 8'h0a)
        return line.substr(0, i - 1);
    return line;
  endfunction


  task automatic load_parameters;
    int stream;
    int count;
    int line_number;
    string line;
    string name;
    string extra;
    real value;

    if (!$value$plusargs("model_params=%s", parameter_file))
      return;
    stream = $fopen(parameter_file, "r");
    if (stream == 0)
      $fatal(1, "model parameters: cannot open %s", parameter_file);

    line_number = 0;
    while ($fgets(line, stream) > 0) begin
      line_number++;
      line = without_comment(line);
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name == "")
        continue;
      if (count != 2)
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", parameter_file, line_number, line);
      // Icarus 13 compares strings wrongly in a case statement, so this is an if chain
      if (name == "vdd")
        vdd = value;
      else if (name == "pump_up_a")
        pump_up_a = value;
      else if (name == "pump_dn_a")
        pump_dn_a = value;
      else if (name == "pump_low_v")
        pump_low_v = value;
      else if (name == "pump_high_v")
        pump_high_v = value;
      else if (name == "pump_leak_a")
        pump_leak_a = value;
      else if (name == "r_unit_ohm")
        r_unit_ohm = value;
      else if (name == "r_switch_ohm")
        r_switch_ohm = value;
      else if (name == "c1_f")
        c1_f = value;
      else if (name == "c2_f")
        c2_f = value;
      else if (name == "reset_pulse_s")
        reset_pulse_s = value;
      else if (name == "detector_offset_s")
        detector_offset_s = value;
      else if (name == "wide_window_s")
        wide_window_s = value;
      else if (name == "div_prop_s")
        div_prop_s = value;
      else if (name == "div_release_s")
        div_release_s = value;
      else if (name == "sampler_offset_s")
        sampler_offset_s = value;
      else if (name == "held_shift_v")
        held_shift_v = value;
      else if (name == "preset_v")
        preset_v = value;
      else if (name == "preset_tau_s")
        preset_tau_s = value;
      else if (name == "start_s")
        start_s = value;
      else if (name == "lag_share")
        lag_share = value;
      else if (name == "lag_tau_s")
        lag_tau_s = value;
      else if (name == "start_drift_hz")
        start_drift_hz = value;
      else if (name == "band_drift_hz")
        band_drift_hz = value;
      else if (name == "drift_tau_s")
        drift_tau_s = value;
      else if (name == "hold_fb_cycles") begin
        hold_fb_cycles = $rtoi(value);
        if (hold_fb_cycles != value || hold_fb_cycles < 2)
          $fatal(1, "%s:%0d: hold_fb_cycles must be an integer of at least 2", parameter_file, line_number);
      end else
        $fatal(1, "%s:%0d: unknown model parameter '%s'", parameter_file, line_number, name);
    end
    $fclose(stream);
  endtask

  // Trajectory v(s) = a + b*s + c*exp(-s/tau), s in seconds from the segment's start
  function automatic real trajectory(input real a, input real b, input real c, input real tau, input real s);
    if (c == 0.0 || tau <= 0.0)
      return a + b * s;
    return a + b * s + c * $exp(-s / tau);
  endfunction

  function automatic real trajectory_slope(input real b, input real c, input real tau, input real s);
    if (c == 0.0 || tau <= 0.0)
      return b;
    return b - c / tau * $exp(-s / tau);
  endfunction

  // First s in (start, start + horizon] where the trajectory reaches level, or -1.0. Callers
  // look again at the horizon, because a search over the whole future costs more than it saves.
  // Icarus 13 crashes on a return from inside nested loops here, so the loops end on flags.
  function automatic real first_crossing(input real a, input real b, input real c, input real tau,
                                         input real level, input real start, input real horizon);
    real turn;
    real low;
    real high;
    real g_low;
    real g_high;
    real guess;
    real g_guess;
    real next;
    real slope;
    real result;
    int piece;
    int step;
    bit done;

    // Split at the one turning point that the trajectory can have
    turn = -1.0;
    if (c != 0.0 && tau > 0.0 && b != 0.0 && c / (b * tau) > 0.0)
      turn = tau * $ln(c / (b * tau));

    result = -1.0;
    done = 1'b0;
    low = start;
    g_low = trajectory(a, b, c, tau, low) - level;
    piece = 0;
    while (!done && piece < 2) begin
      high = (turn > low && turn < start + horizon) ? turn : start + horizon;
      g_high = trajectory(a, b, c, tau, high) - level;

      if (g_low != 0.0 && ((g_low > 0.0) != (g_high > 0.0) || g_high == 0.0)) begin
        // Newton's method kept inside the bracket
        guess = low - g_low * (high - low) / (g_high - g_low);
        step = 0;
        while (!done && step < 60) begin
          g_guess = trajectory(a, b, c, tau, guess) - level;
          if (g_guess == 0.0) begin
            result = guess;
            done = 1'b1;
          end else begin
            if ((g_guess > 0.0) == (g_low > 0.0)) begin
              low = guess;
              g_low = g_guess;
            end else
              high = guess;
            slope = trajectory_slope(b, c, tau, guess);
            next = slope != 0.0 ? guess - g_guess / slope : 0.5 * (low + high);
            if (!(next > low && next < high))
              next = 0.5 * (low + high);
            if (next - guess < 1.0e-19 + 1.0e-15 * guess && guess - next < 1.0e-19 + 1.0e-15 * guess) begin
              result = next;
              done = 1'b1;
            end
            guess = next;
          end
          step++;
        end
        if (!done)
          result = guess;
        done = 1'b1;
      end else if (high >= start + horizon)
        done = 1'b1;
      else begin
        low = high;
        g_low = g_high;
      end
      piece++;
    end
    return result;
  endfunction
endpackage

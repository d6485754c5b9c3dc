// LC oscillator: frequency from the tuning table by band and vctrl
`timescale 1ns/1fs

module alric_vco (
  input  logic       ready,
  input  logic [3:0] band,
  input  logic       preset,
  input  logic       tail_fast,
  input  logic       pump_en,
  input  logic       ref_clk,
  input  real        force_offset_hz,
  input  logic       pull_check,
  input  real        segment_start,
  input  real        segment_a,
  input  real        segment_b,
  input  real        segment_c,
  input  real        segment_tau,
  input  int         segment_count,
  output real        frequency,
  output real        frequency_low,
  output real        frequency_high,
  // f(t) = rate_a + rate_b*x + rate_c*exp(-x/rate_tau) + rate_e*exp(-x/rate_e_tau)
  //        + rate_d*exp(-(t - rate_d_origin)/rate_d_tau), x = t - rate_origin, valid from rate_start
  output real        rate_origin,
  output real        rate_start,
  output real        rate_a,
  output real        rate_b,
  output real        rate_c,
  output real        rate_tau,
  output real        rate_e,
  output real        rate_e_tau,
  output real        rate_d,
  output real        rate_d_origin,
  output real        rate_d_tau,
  output int         rate_count
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  localparam int POINTS = 64;
  localparam real LOOK_AHEAD_S = 100.0e-9;

  // Default table: 1/f^2 linear in capacitance, a 21-point varactor curve in band 6
  // (1/GHz^2, vctrl 0.40 to 1.40 V in 50 mV steps) plus one bank unit a band. It gives
  // 2.330 to 2.827 GHz over the bank, a 25 MHz step, spans of 97 to 150 MHz, band 6 at
  // 2.56 GHz near 0.75 V and 2.578 GHz at vcal.
  localparam real BANK_UNIT = 0.0029802;
  real varactor[0:20] = '{0.1573977, 0.1568320, 0.1561973, 0.1555104, 0.1547979, 0.1540706, 0.1533287,
                          0.1525728, 0.1518030, 0.1510194, 0.1502225, 0.1494126, 0.1485901, 0.1477555,
                          0.1469346, 0.1461528, 0.1454090, 0.1447026, 0.1440579, 0.1434991, 0.1430247};

  real table_v[0:16*POINTS-1];
  real table_f[0:16*POINTS-1];
  int table_n[0:15];
  string tuning_file = "";

  int interval = 0;
  int kink_token = 0;
  int kink_reached;
  real kink_time;
  int kink_interval;
  real reference_period = 0.0;
  realtime last_ref = -1.0;
  logic [3:0] band_now;
  int errors = 0;

  // Bench knob: at or above 0, the time the oscillator started, else the rise of ready
  real started_at = -1.0;

  // Varactor lag u = vctrl - v_eff, with du/dt = lag_share * dvctrl/dt - u / lag_tau_s, as
  // u(t) = lag_const + lag_k*exp(-x/lag_seg_tau) + lag_w*exp(-x/lag_tau_s), x from lag_origin
  int lag_count = -1;
  real lag_origin = 0.0;
  real lag_const = 0.0;
  real lag_k = 0.0;
  real lag_w = 0.0;
  real lag_seg_tau = 0.0;
  real last_a = 0.0;
  real last_b = 0.0;
  real last_c = 0.0;
  real last_tau = 0.0;
  real last_start = 0.0;

  // Frequency drift after a start or a band change, drift_amp * exp(-(t - drift_origin) / drift_tau_s)
  real drift_amp = 0.0;
  real drift_origin = 0.0;
  logic was_ready = 1'b0;

  task automatic load_tuning;
    int stream;
    int count;
    int line_number;
    int code;
    string line;
    string extra;
    real voltage;
    real value;

    for (int b = 0; b < 16; b++) begin
      table_n[b] = 21;
      for (int i = 0; i < 21; i++) begin
        table_v[b * POINTS + i] = 0.4 + 0.05 * i;
        table_f[b * POINTS + i] = 1.0e9 / $sqrt(varactor[i] + (b - 6) * BANK_UNIT);
      end
    end
    if (!$value$plusargs("model_tuning=%s", tuning_file))
      return;

    stream = $fopen(tuning_file, "r");
    if (stream == 0)
      $fatal(1, "tuning table: cannot open %s", tuning_file);
    for (int b = 0; b < 16; b++)
      table_n[b] = 0;
    line_number = 0;
    while ($fgets(line, stream) > 0) begin
      line_number++;
      line = without_comment(line);
      count = $sscanf(line, "%d %f %f %s", code, voltage, value, extra);
      if (count <= 0)
        continue;
      if (count != 3 || code < 0 || code > 15 || value <= 0.0)
        $fatal(1, "%s:%0d: expected 'band vctrl_v frequency_hz', got '%s'", tuning_file, line_number, line);
      if (table_n[code] >= POINTS)
        $fatal(1, "%s:%0d: more than %0d points in band %0d", tuning_file, line_number, POINTS, code);
      if (table_n[code] > 0 && voltage <= table_v[code * POINTS + table_n[code] - 1])
        $fatal(1, "%s:%0d: vctrl must rise within band %0d", tuning_file, line_number, code);
      table_v[code * POINTS + table_n[code]] = voltage;
      table_f[code * POINTS + table_n[code]] = value;
      table_n[code]++;
    end
    $fclose(stream);
    for (int b = 0; b < 16; b++)
      if (table_n[b] < 3)
        $fatal(1, "%s: band %0d has %0d points, at least 3 are needed", tuning_file, b, table_n[b]);
  endtask

  initial begin
    frequency = 0.0;
    rate_count = 0;
    load_parameters();
    load_tuning();
    frequency_low = table_f[0];
    frequency_high = table_f[0];
    for (int b = 0; b < 16; b++)
      for (int i = 0; i < table_n[b]; i++) begin
        if (table_f[b * POINTS + i] < frequency_low) frequency_low = table_f[b * POINTS + i];
        if (table_f[b * POINTS + i] > frequency_high) frequency_high = table_f[b * POINTS + i];
      end
    loaded <= 1'b1;
  end

  // Table lookup
  function automatic real table_frequency(input int code, input real voltage);
    int base;
    int last;
    base = code * POINTS;
    last = table_n[code] - 1;
    if (voltage <= table_v[base])
      return table_f[base];
    if (voltage >= table_v[base + last])
      return table_f[base + last];
    for (int i = 0; i < last; i++)
      if (voltage < table_v[base + i + 1])
        return table_f[base + i] + (table_f[base + i + 1] - table_f[base + i])
               * (voltage - table_v[base + i]) / (table_v[base + i + 1] - table_v[base + i]);
    return table_f[base + last];
  endfunction

  // Interval i covers table points i..i+1, -1 and last are the flat ends
  function automatic int find_interval(input int code, input real voltage, input real slope);
    int base;
    int last;
    base = code * POINTS;
    last = table_n[code] - 1;
    for (int i = 0; i <= last; i++)
      if (voltage < table_v[base + i] || (voltage == table_v[base + i] && slope < 0.0))
        return i - 1;
    return last;
  endfunction

  function automatic real lag_at(input real t);
    real x;
    x = t - lag_origin;
    return lag_const + (lag_k != 0.0 && lag_seg_tau > 0.0 ? lag_k * $exp(-x / lag_seg_tau) : 0.0)
           + (lag_w != 0.0 && lag_tau_s > 0.0 ? lag_w * $exp(-x / lag_tau_s) : 0.0);
  endfunction

  function automatic real drift_at(input real t);
    return drift_amp != 0.0 && drift_tau_s > 0.0 ? drift_amp * $exp(-(t - drift_origin) / drift_tau_s) : 0.0;
  endfunction

  // A new vctrl segment carries the lag on, with the share of any jump in vctrl
  task automatic follow_segment(input real t);
    real u;
    real jump;
    real x;
    real spread;
    if (lag_count < 0 || lag_share == 0.0 || lag_tau_s <= 0.0) begin
      u = 0.0;
    end else begin
      jump = trajectory(segment_a, segment_b, segment_c, segment_tau, t - segment_start)
           - trajectory(last_a, last_b, last_c, last_tau, t - last_start);
      u = lag_at(t) + lag_share * jump;
    end
    lag_count = segment_count;
    last_a = segment_a;
    last_b = segment_b;
    last_c = segment_c;
    last_tau = segment_tau;
    last_start = segment_start;
    lag_origin = segment_start;
    lag_seg_tau = segment_tau;
    lag_const = lag_share * segment_b * lag_tau_s;
    lag_k = 0.0;
    if (lag_share != 0.0 && segment_c != 0.0 && segment_tau > 0.0) begin
      // Equal time constants would need an x*exp term, so we keep them 0.1 % apart
      spread = segment_tau - lag_tau_s;
      if (spread < 1.0e-3 * lag_tau_s && spread > -1.0e-3 * lag_tau_s)
        spread = spread < 0.0 ? -1.0e-3 * lag_tau_s : 1.0e-3 * lag_tau_s;
      lag_k = -lag_share * segment_c * lag_tau_s / spread;
    end
    x = t - lag_origin;
    lag_w = u - lag_const - (lag_k != 0.0 ? lag_k * $exp(-x / lag_seg_tau) : 0.0);
    if (lag_w != 0.0)
      lag_w = lag_w * $exp(x / lag_tau_s);
  endtask

  // Drift restarts at the rise of ready and steps at every band change
  task automatic follow_start(input real t);
    if (ready === 1'b1 && was_ready !== 1'b1) begin
      drift_origin = started_at >= 0.0 ? started_at : t;
      drift_amp = start_drift_hz;
    end else if (ready === 1'b1 && !$isunknown(band) && !$isunknown(band_now) && band !== band_now) begin
      drift_amp = drift_at(t) + band_drift_hz * (int'(band) - int'(band_now));
      drift_origin = t;
    end
    was_ready = ready;
  endtask

  function automatic real rate_now(input real t);
    return rate_a + rate_b * (t - rate_origin)
           + (rate_c != 0.0 && rate_tau > 0.0 ? rate_c * $exp(-(t - rate_origin) / rate_tau) : 0.0)
           + (rate_e != 0.0 && rate_e_tau > 0.0 ? rate_e * $exp(-(t - rate_origin) / rate_e_tau) : 0.0)
           + (rate_d != 0.0 && rate_d_tau > 0.0 ? rate_d * $exp(-(t - rate_d_origin) / rate_d_tau) : 0.0);
  endfunction

  task automatic publish(input real t, input int known_interval);
    real s;
    real voltage;
    real slope;
    real gain;
    real offset;
    real lower;
    real upper;
    int base;
    int last;

    if (segment_count != lag_count)
      follow_segment(t);
    follow_start(t);
    rate_origin = segment_start;
    rate_start = t;
    rate_tau = segment_tau;
    rate_e = 0.0;
    rate_e_tau = lag_tau_s;
    rate_d = 0.0;
    rate_d_origin = drift_origin;
    rate_d_tau = drift_tau_s;
    kink_token++;
    band_now = band;

    if (ready !== 1'b1 || $isunknown(band)) begin
      rate_a = 0.0;
      rate_b = 0.0;
      rate_c = 0.0;
    end else if (force_offset_hz != 0.0) begin
      rate_a = TARGET_HZ + force_offset_hz;
      rate_b = 0.0;
      rate_c = 0.0;
    end else begin
      base = band * POINTS;
      last = table_n[band] - 1;
      s = t - segment_start;
      voltage = trajectory(segment_a, segment_b, segment_c, segment_tau, s);
      slope = trajectory_slope(segment_b, segment_c, segment_tau, s);
      interval = known_interval >= -1 ? known_interval : find_interval(band, voltage, slope);
      if (interval < 0 || interval >= last) begin
        gain = 0.0;
        offset = interval < 0 ? table_f[base] : table_f[base + last];
      end else begin
        gain = (table_f[base + interval + 1] - table_f[base + interval])
             / (table_v[base + interval + 1] - table_v[base + interval]);
        offset = table_f[base + interval] - gain * table_v[base + interval];
      end
      // The table maps vctrl - u, the interval is still chosen by vctrl
      rate_a = offset + gain * (segment_a - lag_const);
      rate_b = gain * segment_b;
      rate_c = gain * (segment_c - lag_k);
      rate_e = -gain * lag_w;
      rate_d = drift_amp;

      // Next table point that vctrl reaches, or a fresh look at the horizon
      kink_time = s + LOOK_AHEAD_S;
      kink_interval = -2;
      if (interval >= 0) begin
        lower = first_crossing(segment_a, segment_b, segment_c, segment_tau, table_v[base + interval], s, LOOK_AHEAD_S);
        if (lower > s + 1.0e-16) begin
          kink_time = lower;
          kink_interval = interval - 1;
        end
      end
      if (interval < last) begin
        upper = first_crossing(segment_a, segment_b, segment_c, segment_tau, table_v[base + interval + 1], s, LOOK_AHEAD_S);
        if (upper > s + 1.0e-16 && upper < kink_time) begin
          kink_time = upper;
          kink_interval = interval + 1;
        end
      end
      kink_time = segment_start + kink_time;
      kink_reached <= #((kink_time - $realtime * 1.0e-9) * 1.0e9) kink_token;
    end
    frequency = rate_now(t);
    rate_count <= rate_count + 1;
  endtask

  always @(segment_count, ready, band, force_offset_hz, loaded)
    if (loaded) begin
      if (band !== band_now && !$isunknown(band_now)) begin
        if (pump_en === 1'b1) begin
          errors++;
          $error("band changed from %0d to %0d while the pump is enabled", band_now, band);
        end else if (preset !== 1'b1)
          $warning("band changed from %0d to %0d without preset", band_now, band);
        if (tail_fast !== 1'b1) begin
          errors++;
          $error("band changed from %0d to %0d with the tail filter's bypass open", band_now, band);
        end
      end
      publish($realtime * 1.0e-9, -2);
    end

  always @(kink_reached)
    if (kink_reached == kink_token)
      publish(kink_time, kink_interval);

  // Reference period, for the pull check, and a fresh frequency each cycle
  always @(posedge ref_clk) begin
    real t;
    if (last_ref >= 0.0)
      reference_period = ($realtime - last_ref) * 1.0e-9;
    last_ref = $realtime;
    t = $realtime * 1.0e-9;
    frequency = rate_now(t);
  end

  // Pull at loop release inside the varactor window
  always @(posedge pump_en)
    if (loaded && ready === 1'b1 && force_offset_hz == 0.0 && pull_check && !$isunknown(band)) begin
      real target;
      real low;
      real high;
      target = reference_period > 0.0 ? 32.0 / reference_period : TARGET_HZ;
      low = table_frequency(band, pump_low_v);
      high = table_frequency(band, pump_high_v);
      if (target < low || target > high) begin
        errors++;
        $error("band %0d pulls %0.2f to %0.2f MHz from %0.4f GHz, outside its varactor window",
               band, (low - target) * 1.0e-6, (high - target) * 1.0e-6, target * 1.0e-9);
      end
    end
endmodule

// CML divide-by-4: the 640 MHz phase, integrated from the oscillator's frequency, never reset
`timescale 1ns/1fs

module alric_cml_div4 (
  input  real  rate_origin,
  input  real  rate_start,
  input  real  rate_a,
  input  real  rate_b,
  input  real  rate_c,
  input  real  rate_tau,
  input  real  rate_e,
  input  real  rate_e_tau,
  input  real  rate_d,
  input  real  rate_d_origin,
  input  real  rate_d_tau,
  input  int   rate_count,
  input  logic div_rst_n,
  input  real  div4_phase,
  output int   rises,
  output real  rise_time
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  // Copy of the frequency segment in use, and the oscillator phase (cycles) at its start
  real origin = 0.0;
  real start = 0.0;
  real a = 0.0;
  real b = 0.0;
  real c = 0.0;
  real tau = 0.0;
  real e = 0.0;
  real e_tau = 0.0;
  real d = 0.0;
  real d_origin = 0.0;
  real d_tau = 0.0;
  real start_phase = 0.0;
  real start_integral = 0.0;

  // 640 MHz rising edges sit at oscillator phases rise_offset + 4k
  real rise_offset = 0.0;
  real next_phase;
  int edge_token = 0;
  int edge_reached;
  real edge_time;

  initial begin
    rises = 0;
    rise_time = 0.0;
    load_parameters();
    loaded <= 1'b1;
  end

  // x from origin. The lag and drift terms are 0 unless the parameter file sets them.
  function automatic real integral(input real x);
    return a * x + 0.5 * b * x * x - (c != 0.0 && tau > 0.0 ? c * tau * $exp(-x / tau) : 0.0)
           - (e != 0.0 && e_tau > 0.0 ? e * e_tau * $exp(-x / e_tau) : 0.0)
           - (d != 0.0 && d_tau > 0.0 ? d * d_tau * $exp(-(x + origin - d_origin) / d_tau) : 0.0);
  endfunction

  function automatic real phase_at(input real t);
    return start_phase + integral(t - origin) - start_integral;
  endfunction

  function automatic real rate_at(input real t);
    return a + b * (t - origin) + (c != 0.0 && tau > 0.0 ? c * $exp(-(t - origin) / tau) : 0.0)
           + (e != 0.0 && e_tau > 0.0 ? e * $exp(-(t - origin) / e_tau) : 0.0)
           + (d != 0.0 && d_tau > 0.0 ? d * $exp(-(t - d_origin) / d_tau) : 0.0);
  endfunction

  // Only every fourth rising edge after a release moves fb, so only those become events
  // (160 MHz instead of 1.28 GHz), found by Newton's method on the integrated phase.
  task automatic schedule(input real t);
    real when;
    real step;
    real rate;
    edge_token++;
    if (div_rst_n !== 1'b1)
      return;
    rate = rate_at(t);
    if (!(rate > 0.0))
      return;
    when = t + (next_phase - phase_at(t)) / rate;
    for (int i = 0; i < 30; i++) begin
      rate = rate_at(when);
      if (!(rate > 0.0))
        return;
      step = (phase_at(when) - next_phase) / rate;
      when = when - step;
      if (step < 1.0e-20 && step > -1.0e-20)
        break;
    end
    if (when < t)
      when = t;
    edge_time = when;
    edge_reached <= #((when - $realtime * 1.0e-9) * 1.0e9) edge_token;
  endtask

  always @(rate_count, loaded)
    if (loaded) begin
      real phase;
      phase = phase_at(rate_start);
      origin = rate_origin;
      start = rate_start;
      a = rate_a;
      b = rate_b;
      c = rate_c;
      tau = rate_tau;
      e = rate_e;
      e_tau = rate_e_tau;
      d = rate_d;
      d_origin = rate_d_origin;
      d_tau = rate_d_tau;
      start_phase = phase;
      start_integral = integral(start - origin);
      schedule(rate_start);
    end

  always @(edge_reached)
    if (edge_reached == edge_token) begin
      rise_time = edge_time;
      rises = rises + 4;
      next_phase = next_phase + 16.0;
      schedule(edge_time);
    end

  // Release: the bench knob div4_phase sets the 640 MHz phase p here, with the rise at p = 0.
  // The dividers count from div_release_s after the release, so the phase then sets the first edge.
  always @(div_rst_n)
    if (div_rst_n === 1'b1) begin
      real now;
      real phase;
      real counted_from;
      now = $realtime * 1.0e-9;
      phase = phase_at(now);
      if (div4_phase >= 0.0)
        rise_offset = phase - 4.0 * (div4_phase - $floor(div4_phase));
      counted_from = phase + rate_at(now) * div_release_s;
      rises = 0;
      next_phase = rise_offset + 4.0 * ($floor((counted_from - rise_offset) / 4.0) + 4.0);
      schedule(now);
    end else
      edge_token++;
endmodule

// Tri-state phase detector with reset pulse, hold and wide
`timescale 1ns/1fs

module alric_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst,
  input  logic arm,
  input  real  static_error_s,
  output logic up,
  output logic dn,
  output logic hold,
  output logic wide,
  output logic late,
  output real  phase_error,
  output int   compared
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  // Edge skew that puts the zero of the pump's net charge at the wanted offset
  real natural_offset;
  real ref_delay;
  real fb_delay;
  logic ref_inside = 1'b0;
  logic fb_inside = 1'b0;

  logic resetting = 1'b0;
  int reset_token = 0;
  int reset_done;
  int fb_while_dn = 0;
  realtime up_since;
  realtime dn_since;
  logic wide_up = 1'b0;
  logic wide_dn = 1'b0;
  logic late_pending = 1'b0;
  realtime armed_fb_at;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    hold = 1'b0;
    late = 1'b1;
    phase_error = 0.0;
    compared = 0;
    load_parameters();
    loaded <= 1'b1;
  end

  always @(static_error_s, loaded) begin
    natural_offset = reset_pulse_s * (pump_dn_a - pump_up_a) / pump_up_a;
    if (static_error_s != 0.0)
      ref_delay = static_error_s - natural_offset;
    else if (detector_offset_s != 0.0)
      ref_delay = detector_offset_s - natural_offset;
    else
      ref_delay = 0.0;
    fb_delay = ref_delay < 0.0 ? -ref_delay : 0.0;
    ref_delay = ref_delay > 0.0 ? ref_delay : 0.0;
  end

  always @(ref_clk) ref_inside <= #(ref_delay * 1.0e9) ref_clk;
  always @(fb) fb_inside <= #(fb_delay * 1.0e9) fb;

  // Detector core
  task automatic start_reset;
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      reset_token++;
      reset_done <= #(reset_pulse_s * 1.0e9) reset_token;
      phase_error = (dn_since - fb_delay * 1.0e9 - (up_since - ref_delay * 1.0e9)) * 1.0e-9;
      compared++;
    end
  endtask

  always @(posedge ref_inside)
    if (!rst && !resetting) begin
      hold = 1'b0;
      fb_while_dn = 0;
      if (!up) begin
        up = 1'b1;
        up_since = $realtime;
      end
      start_reset();
    end

  always @(posedge fb_inside)
    if (!rst && !resetting) begin
      if (dn && !up) begin
        fb_while_dn++;
        if (fb_while_dn >= hold_fb_cycles - 1)
          hold = 1'b1;
      end
      if (!dn) begin
        dn = 1'b1;
        dn_since = $realtime;
      end
      start_reset();
    end

  always @(reset_done)
    if (reset_done == reset_token && resetting) begin
      up = 1'b0;
      dn = 1'b0;
      resetting = 1'b0;
    end

  always @(rst)
    if (rst) begin
      reset_token++;
      resetting = 1'b0;
      up = 1'b0;
      dn = 1'b0;
      hold = 1'b0;
      fb_while_dn = 0;
      wide_up = 1'b0;
      wide_dn = 1'b0;
      late = 1'b1;
      late_pending = 1'b0;
    end

  // Window flops: up still high wide_window_s after a late fb would have cleared it
  always @(posedge ref_inside) begin
    logic sampled;
    #((wide_window_s + reset_pulse_s) * 1.0e9);
    sampled = up;
    if (!rst)
      wide_up = sampled;
  end

  always @(posedge fb_inside) begin
    logic sampled;
    #((wide_window_s + reset_pulse_s) * 1.0e9);
    sampled = dn;
    if (!rst)
      wide_dn = sampled;
  end

  assign wide = wide_up | wide_dn;

  // Phase race sampler: at an armed fb edge, late says the reference edge came first by at least
  // sampler_offset_s. With a negative offset a reference edge up to |offset| after fb still reads
  // late, so that case waits for the next reference edge.
  always @(posedge fb_inside)
    if (!rst && arm === 1'b1) begin
      late_pending = 1'b0;
      if (up && ($realtime - up_since) * 1.0e-9 >= sampler_offset_s)
        late = 1'b1;
      else if (!up && sampler_offset_s < 0.0) begin
        late = 1'b0;
        late_pending = 1'b1;
        armed_fb_at = $realtime;
      end else
        late = 1'b0;
    end

  always @(posedge ref_inside)
    if (late_pending && !rst) begin
      late_pending = 1'b0;
      if (($realtime - armed_fb_at) * 1.0e-9 <= -sampler_offset_s)
        late = 1'b1;
    end
endmodule

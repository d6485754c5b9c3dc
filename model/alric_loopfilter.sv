// Loop filter: C2 on vctrl, R in series with C1, preset to vcal, integrated exactly
`timescale 1ns/1fs

module alric_loopfilter (
  input  real        current,
  input  logic       preset,
  input  real        vcal,
  input  logic [4:0] rsel,
  input  logic [5:0] icp,
  input  real        force_vctrl,
  input  logic       hold,
  input  logic       pump_en,
  input  logic       ref_clk,
  output real        vctrl,
  output real        vc1,
  // vctrl(t) = segment_a + segment_b*s + segment_c*exp(-s/segment_tau), s from segment_start
  output real        segment_start,
  output real        segment_a,
  output real        segment_b,
  output real        segment_c,
  output real        segment_tau,
  output int         segment_count
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  typedef enum {NORMAL, CLAMPED, PRESET, FORCED} mode_t;
  mode_t mode = NORMAL;

  // vc1 follows its own trajectory
  real vc1_a;
  real vc1_b;
  real vc1_c;
  real vc1_tau;
  real pump_current = 0.0;

  int limit_token = 0;
  int limit_reached;
  real limit_time;
  logic limit_hit;

  real last_ref_vctrl = 0.0;
  real last_ref_time = 0.0;
  logic running_at_ref = 1'b0;
  real code_at_ref = NOMINAL_CODE;
  real held_since = 0.0;
  real held_vctrl = 0.0;
  real held_ref_time = 0.0;
  logic held_running = 1'b0;
  real held_code = NOMINAL_CODE;
  int errors = 0;
  bit started = 1'b0;

  localparam real HELD_LOSS_S = 10.0e-6;
  localparam real SHORTEST_LOSS_S = 1.0e-6;
  localparam real LOOK_AHEAD_S = 50.0e-9;

  initial begin
    segment_count = 0;
    load_parameters();
    vctrl = 0.0;
    vc1 = 0.0;
    segment_start = 0.0;
    segment_a = 0.0;
    segment_b = 0.0;
    segment_c = 0.0;
    segment_tau = 0.0;
    vc1_a = 0.0;
    vc1_b = 0.0;
    vc1_c = 0.0;
    vc1_tau = 0.0;
    loaded <= 1'b1;
  end

  function automatic real resistance();
    return rsel * r_unit_ohm + r_switch_ohm;
  endfunction

  task automatic state_at(input real t, output real v2, output real v1);
    v2 = trajectory(segment_a, segment_b, segment_c, segment_tau, t - segment_start);
    v1 = trajectory(vc1_a, vc1_b, vc1_c, vc1_tau, t - segment_start);
  endtask

  task automatic check_rails(input real v2, input real v1);
    if (v2 < -1.0e-6 || v2 > vdd + 1.0e-6 || v1 < -1.0e-6 || v1 > vdd + 1.0e-6) begin
      errors++;
      $error("control voltage outside the rails: vctrl %0.4f V, vc1 %0.4f V", v2, v1);
    end
  endtask

  // New segment from state (v2, v1) at time t
  task automatic begin_segment(input real t, input real v2, input real v1);
    real r;
    real total;
    real tau;
    real d0;
    real d_final;
    real charge;
    logic pumping;

    check_rails(v2, v1);
    r = resistance();
    total = c1_f + c2_f;
    pumping = (pump_current > 10.0 * (pump_leak_a < 0.0 ? -pump_leak_a : pump_leak_a))
           || (pump_current < -10.0 * (pump_leak_a < 0.0 ? -pump_leak_a : pump_leak_a));
    segment_start = t;
    vc1_b = 0.0;

    if (force_vctrl != 0.0) begin
      mode = FORCED;
      segment_a = force_vctrl;
      segment_b = 0.0;
      segment_c = 0.0;
      segment_tau = 0.0;
      vc1_a = force_vctrl;
      vc1_c = 0.0;
      vc1_tau = 0.0;
    end else if (preset === 1'b1) begin
      mode = PRESET;
      segment_a = vcal;
      segment_b = 0.0;
      segment_c = v2 - vcal;
      segment_tau = preset_tau_s;
      vc1_a = vcal;
      vc1_c = v1 - vcal;
      vc1_tau = preset_tau_s;
    end else if (pumping && r > 0.0 && ((pump_current > 0.0 && v2 >= pump_high_v - 1.0e-9 && pump_current * r >= v2 - v1)
                                     || (pump_current < 0.0 && v2 <= pump_low_v + 1.0e-9 && pump_current * r <= v2 - v1))) begin
      // The pump is out of compliance and holds vctrl while C1 charges through R
      mode = CLAMPED;
      segment_a = v2;
      segment_b = 0.0;
      segment_c = 0.0;
      segment_tau = 0.0;
      vc1_a = v2;
      vc1_c = v1 - v2;
      vc1_tau = r * c1_f;
    end else begin
      mode = NORMAL;
      charge = c1_f * v1 + c2_f * v2;
      d0 = v2 - v1;
      tau = r * c1_f * c2_f / total;
      if (tau < 1.0e-15) begin
        segment_a = charge / total;
        segment_c = 0.0;
        segment_tau = 0.0;
        vc1_c = 0.0;
      end else begin
        d_final = pump_current * r * c1_f / total;
        segment_a = (charge + c1_f * d_final) / total;
        segment_c = c1_f * (d0 - d_final) / total;
        segment_tau = tau;
        vc1_c = -c2_f * (d0 - d_final) / total;
      end
      segment_b = pump_current / total;
      vc1_a = segment_a - (segment_tau > 0.0 ? d_final : 0.0);
      vc1_b = segment_b;
      vc1_tau = segment_tau;
    end

    // Next compliance limit, only while the pump drives
    limit_token++;
    if (mode == NORMAL && pumping) begin
      real level;
      real s;
      level = pump_current > 0.0 ? pump_high_v : pump_low_v;
      if ((pump_current > 0.0 && v2 < level) || (pump_current < 0.0 && v2 > level)) begin
        s = first_crossing(segment_a, segment_b, segment_c, segment_tau, level, 0.0, LOOK_AHEAD_S);
        limit_hit = s >= 0.0;
        limit_time = t + (limit_hit ? s : LOOK_AHEAD_S);
        limit_reached <= #((limit_time - $realtime * 1.0e-9) * 1.0e9) limit_token;
      end
    end

    vctrl = v2;
    vc1 = v1;
    segment_count <= segment_count + 1;
  endtask

  task automatic resegment(input real t);
    real v2;
    real v1;
    state_at(t, v2, v1);
    begin_segment(t, v2, v1);
  endtask

  always @(current, preset, vcal, rsel, force_vctrl, loaded)
    if (loaded) begin
      real v2;
      real v1;
      if (!started) begin
        v2 = force_vctrl != 0.0 ? force_vctrl : vcal;
        v1 = v2;
        started = 1'b1;
      end else
        state_at($realtime * 1.0e-9, v2, v1);
      pump_current = current;
      begin_segment($realtime * 1.0e-9, v2, v1);
    end

  always @(limit_reached)
    if (limit_reached == limit_token && mode == NORMAL) begin
      real v2;
      real v1;
      state_at(limit_time, v2, v1);
      if (limit_hit)
        v2 = pump_current > 0.0 ? pump_high_v : pump_low_v;
      begin_segment(limit_time, v2, v1);
    end

  // Held shift: when hold falls after a loss of 1 us or more, the charge is set so that vctrl
  // settles held_shift_v from its value at the last ref edge before the loss, leakage counted
  // against a 10 us loss. The shift is the pump's own charge, so it scales with the pump code
  // at that edge (63/38 inside the fast-acquisition window). Short holds (cycle slips) keep
  // their own pump charge.
  always @(posedge ref_clk)
    if (loaded) begin
      real v2;
      real v1;
      state_at($realtime * 1.0e-9, v2, v1);
      last_ref_vctrl = v2;
      last_ref_time = $realtime * 1.0e-9;
      running_at_ref = pump_en === 1'b1 && preset !== 1'b1 && force_vctrl == 0.0;
      code_at_ref = icp;
      vctrl = v2;
      vc1 = v1;
      check_rails(v2, v1);
    end

  always @(posedge hold) begin
    held_since = $realtime * 1.0e-9;
    held_vctrl = last_ref_vctrl;
    held_ref_time = last_ref_time;
    held_running = running_at_ref;
    held_code = code_at_ref;
  end

  always @(negedge hold)
    if (loaded && held_running && mode != PRESET && mode != FORCED
        && $realtime * 1.0e-9 - held_since >= SHORTEST_LOSS_S) begin
      real v2;
      real v1;
      real now;
      real wanted;
      now = $realtime * 1.0e-9;
      state_at(now, v2, v1);
      wanted = (c1_f + c2_f) * (held_vctrl + held_shift_v * held_code / NOMINAL_CODE)
             + pump_leak_a * (now - held_ref_time - HELD_LOSS_S);
      v1 = v1 + (wanted - (c1_f * v1 + c2_f * v2)) / c1_f;
      begin_segment(now, v2, v1);
    end
endmodule

// Real-number model of the ALRIC analog IP, ports as the transistor top with ref as ref_clk
`timescale 1ns/1fs

module alric_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic [3:0] band,
  input  logic [5:0] icp,
  input  logic [4:0] rsel,
  input  logic       preset,
  input  logic       tail_fast,
  input  logic       pump_en,
  input  logic       div_rst_n,
  input  logic       pfd_rst,
  input  logic       arm,
  output logic       fb,
  output logic       wide,
  output logic       late
);
  // Bench knobs, inactive as set here
  real force_offset_hz = 0.0;
  real force_vctrl = 0.0;
  real static_error_s = 0.0;
  logic fb_stuck = 1'b0;
  real div4_phase = -1.0;
  // The pull check at release reads the reference period from the last two rising edges, which
  // a runt pulse corrupts, and a band released out of reach on purpose fails it, so such runs
  // switch it off.
  bit pull_check = 1'b1;

  // Observables
  real vctrl;
  real vc1;
  real frequency;
  real phase_error;
  int compared;
  logic up;
  logic dn;
  logic hold;

  logic ready;
  real vcal;
  real current;
  real segment_start;
  real segment_a;
  real segment_b;
  real segment_c;
  real segment_tau;
  int segment_count;
  real frequency_low;
  real frequency_high;
  real rate_origin;
  real rate_start;
  real rate_a;
  real rate_b;
  real rate_c;
  real rate_tau;
  real rate_e;
  real rate_e_tau;
  real rate_d;
  real rate_d_origin;
  real rate_d_tau;
  int rate_count;
  int rises;
  real rise_time;

  // Retime flop beside the divider, on the detector's reference. div_release_s counts from its
  // clock edge, so its clock-to-output is inside that figure.
  // step_tb releases the divider at a chosen instant, so it switches the flop off.
  bit retime = 1'b1;
  logic divider_rst_n = 1'b0;
  always @(posedge ref_clk)
    if (retime)
      divider_rst_n <= div_rst_n;
  always @(div_rst_n)
    if (!retime)
      divider_rst_n = div_rst_n;

  alric_bias bias (
    .en(en), .tail_fast(tail_fast), .ready(ready), .vcal(vcal)
  );

  alric_pfd pfd (
    .ref_clk(ref_clk), .fb(fb), .rst(pfd_rst), .arm(arm), .static_error_s(static_error_s),
    .up(up), .dn(dn), .hold(hold), .wide(wide), .late(late), .phase_error(phase_error), .compared(compared)
  );

  alric_chargepump pump (
    .up(up), .dn(dn), .hold(hold), .pump_en(pump_en), .ready(ready), .icp(icp), .current(current)
  );

  alric_loopfilter filter (
    .current(current), .preset(preset), .vcal(vcal), .rsel(rsel), .icp(icp), .force_vctrl(force_vctrl),
    .hold(hold), .pump_en(pump_en), .ref_clk(ref_clk), .vctrl(vctrl), .vc1(vc1),
    .segment_start(segment_start), .segment_a(segment_a), .segment_b(segment_b),
    .segment_c(segment_c), .segment_tau(segment_tau), .segment_count(segment_count)
  );

  alric_vco vco (
    .ready(ready), .band(band), .preset(preset), .tail_fast(tail_fast), .pump_en(pump_en), .ref_clk(ref_clk),
    .force_offset_hz(force_offset_hz), .pull_check(pull_check),
    .segment_start(segment_start), .segment_a(segment_a), .segment_b(segment_b),
    .segment_c(segment_c), .segment_tau(segment_tau), .segment_count(segment_count),
    .frequency(frequency), .frequency_low(frequency_low), .frequency_high(frequency_high),
    .rate_origin(rate_origin), .rate_start(rate_start), .rate_a(rate_a), .rate_b(rate_b),
    .rate_c(rate_c), .rate_tau(rate_tau), .rate_e(rate_e), .rate_e_tau(rate_e_tau), .rate_d(rate_d),
    .rate_d_origin(rate_d_origin), .rate_d_tau(rate_d_tau), .rate_count(rate_count)
  );

  alric_cml_div4 div4 (
    .rate_origin(rate_origin), .rate_start(rate_start), .rate_a(rate_a), .rate_b(rate_b),
    .rate_c(rate_c), .rate_tau(rate_tau), .rate_e(rate_e), .rate_e_tau(rate_e_tau), .rate_d(rate_d),
    .rate_d_origin(rate_d_origin), .rate_d_tau(rate_d_tau), .rate_count(rate_count),
    .div_rst_n(divider_rst_n), .div4_phase(div4_phase), .rises(rises), .rise_time(rise_time)
  );

  alric_tspc_div8 div8 (
    .rises(rises), .rise_time(rise_time), .rst_n(divider_rst_n), .fb_stuck(fb_stuck),
    .frequency_low(frequency_low), .frequency_high(frequency_high), .fb(fb)
  );

  // Assertion failures so far, for the benches to print
  function automatic int assertion_errors();
    return bias.errors + pump.errors + filter.errors + vco.errors + div8.errors;
  endfunction
endmodule

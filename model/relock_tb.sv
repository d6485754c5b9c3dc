// Relock of the control logic with the model: lock, a 10 us loss of the reference, return
`timescale 1ns/1fs

module relock_tb;
  localparam real RELEASE_S = 1.0e-12;
  localparam real CHECK_S = 0.5e-6;

  logic ref_clk = 1'b0;
  logic ref_running = 1'b1;
  logic rst_n;
  logic reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic bias_en;
  logic [3:0] band;
  logic [5:0] icp;
  logic [4:0] rsel;
  logic preset;
  logic tail_fast;
  logic pump_en;
  logic div_rst_n;
  logic pfd_rst;
  logic arm;
  logic late;
  logic lock;
  logic ref_lost;
  logic cal_busy;
  logic cal_fail;
  logic band_valid;
  logic fb_missing;
  logic fb;
  logic wide;

  real ref_hz = 80.0e6;
  real period = 12.5e-9;
  real div4_phase = -1.0;
  real locked_us = 3.0;
  real loss_us = 10.0;
  real hold_us = 10.0;
  real max_us = 60.0;
  string trace_file;
  realtime stopped_at;
  realtime returned_at;
  real vctrl_at_stop;
  real vctrl_at_release;
  logic ref_lost_seen = 1'b0;
  real final_error;
  real settled_at;
  real static_error_s;

  alric_ctrl ctrl (
    .ref_clk, .fb, .rst_n, .wide, .late, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .band, .icp, .rsel, .preset, .tail_fast, .pump_en, .div_rst_n, .pfd_rst, .arm,
    .lock, .ref_lost, .cal_busy, .cal_fail, .band_valid, .fb_missing
  );

  alric_model model (
    .ref_clk, .en(bias_en), .band, .icp, .rsel, .preset, .tail_fast, .pump_en, .div_rst_n, .pfd_rst, .arm,
    .fb, .wide, .late
  );

  phase_monitor monitor (.ref_clk, .fb);

  start_writes setup (.ref_clk, .rst_n, .reg_rdata, .reg_we, .reg_addr, .reg_wdata);

  // The reference stops low and comes back on its own grid
  always begin
    #(period * 0.5e9);
    ref_clk = ref_running ? !ref_clk : 1'b0;
  end

  always @(posedge ref_lost) ref_lost_seen = 1'b1;

  always @(posedge pump_en)
    if (returned_at > 0.0)
      vctrl_at_release = model.vctrl;

  initial begin
    void'($value$plusargs("ref_hz=%f", ref_hz));
    period = 1.0 / ref_hz;
    monitor.period_s = period;
    void'($value$plusargs("div4_phase=%f", div4_phase));
    void'($value$plusargs("locked_us=%f", locked_us));
    void'($value$plusargs("loss_us=%f", loss_us));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("max_us=%f", max_us));
    if ($value$plusargs("static_error_s=%f", static_error_s))
      model.static_error_s = static_error_s;
    if (max_us < 8.0)
      $fatal(1, "relock_tb: +max_us must be at least 8, twice the relock limit");
    if ($value$plusargs("trace=%s", trace_file)) begin
      monitor.trace = $fopen(trace_file, "w");
      $fwrite(monitor.trace, "t_s,phase_error_s\n");
    end

    rst_n = 1'b0;
    #(RELEASE_S * 1.0e9) rst_n = 1'b1;


    // Lock first, at whatever static error the loop settles to
    while ($realtime < max_us * 1.0e3 && !(band_valid && monitor.wander(locked_us * 1.0e-6) < 2.0e-12))
      #(CHECK_S * 1.0e9);
    if (!(band_valid && monitor.wander(locked_us * 1.0e-6) < 2.0e-12))
      $fatal(1, "relock_tb: no lock within %0.1f us", max_us);

    // Loss, stopped after a falling edge
    @(negedge ref_clk);
    ref_running = 1'b0;
    stopped_at = $realtime;
    vctrl_at_stop = model.vctrl;
    model.div4_phase = div4_phase;
    #(loss_us * 1.0e3 - period * 0.25e9);
    ref_running = 1'b1;
    @(posedge ref_clk);
    returned_at = $realtime;
    monitor.restart();

    while ($realtime < returned_at + max_us * 1.0e3 && monitor.settled_for() < hold_us * 1.0e-6
           && monitor.wander(hold_us * 1.0e-6) >= 2.0e-12)
      #(CHECK_S * 1.0e9);
    final_error = monitor.final_error(40);
    settled_at = monitor.settled_near(final_error);

    $display("div4_phase = %.4f", div4_phase);
    $display("race_mode = %s", setup.race);
    $display("ref_hz = %.6e", ref_hz);
    $display("override = %0d", setup.override);
    $display("band = %0d", band);
    $display("ref_lost_seen = %0d", ref_lost_seen);
    $display("held_shift_mv = %.3f", (vctrl_at_release - vctrl_at_stop) * 1.0e3);
    $display("cal_fail = %0d", cal_fail);
    $display("lock = %0d", lock);
    $display("final_phase_error_ps = %.3f", final_error * 1.0e12);
    $display("acquisition_us = %.4f", settled_at < 0.0 ? -1.0 : (settled_at - returned_at * 1.0e-9) * 1.0e6);
    $display("assertion_errors = %0d", model.assertion_errors());
    $display("static_error_ps = %.3f", model.static_error_s * 1.0e12);
    if (monitor.trace != 0)
      $fclose(monitor.trace);
    // A relock that never stays under 20 ps gets the run's whole length, a bound that no row can pass
    if (monitor.settled_for() < hold_us * 1.0e-6) begin
      $display("settled = 0");
      $display("note: the phase error did not stay under 20 ps for %0.1f us within %0.1f us of the return, it ends at %0.1f ps",
               hold_us, max_us, final_error * 1.0e12);
      $display("relock_us = %.4f", max_us);
    end else begin
      $display("settled = 1");
      $display("relock_us = %.4f", (monitor.streak_start - returned_at * 1.0e-9) * 1.0e6);
    end
    $finish;
  end
endmodule

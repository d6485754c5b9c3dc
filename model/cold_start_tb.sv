// Cold start of the control logic with the model: reset released at t = 0, 80 MHz reference
`timescale 1ns/1fs

module cold_start_tb;
  localparam real RELEASE_S = 1.0e-12;
  localparam real CHECK_S = 0.5e-6;

  logic ref_clk = 1'b0;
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
  real hold_us = 10.0;
  real max_us = 60.0;
  string trace_file;
  realtime band_valid_at = -1.0;
  real final_error;
  real settled_at;
  real static_error_s;

  // Timeline, read from the logic
  realtime bias_done_at = -1.0;
  realtime pump_at = -1.0;
  realtime race_start[$];
  realtime race_end[$];
  int race_band[$];
  int reruns = 0;
  int searches = 0;

  // Runt pulses of 0.5 ns, 3 ns into the low half of every runt_every-th cycle, for runt_us
  int runt_every = 0;
  real runt_us = 15.0;
  int runt_cycles = 0;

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

  always #(period * 0.5e9) ref_clk = !ref_clk;

  // The runt ends 2.75 ns before the next rising edge, so the toggle above still finds the clock low
  always @(negedge ref_clk)
    if (runt_every > 0 && $realtime < runt_us * 1.0e3 && ++runt_cycles % runt_every == 0) begin
      #3.0 ref_clk = 1'b1;
      #0.5 ref_clk = 1'b0;
    end

  // A search that starts after the runts runs on a clean reference, so its release is checked again
  always @(posedge ctrl.search_start) begin
    searches++;
    if (runt_every > 0 && $realtime >= runt_us * 1.0e3)
      model.pull_check = 1'b1;
  end

  // The searched band's frequency at vcal against the target, which the pull budget bounds
  real release_pull_hz = 0.0;

  always @(posedge band_valid)
    if (band_valid_at < 0.0) begin
      band_valid_at = $realtime;
      release_pull_hz = model.vco.table_frequency(band, alric::preset_v) - 32.0 * ref_hz;
    end

  // Bias settling ends when the sequencer first leaves the state it was reset into
  always @(ctrl.sequencer.state)
    if (rst_n === 1'b1 && bias_done_at < 0.0)
      bias_done_at = $realtime;

  // A race at the band of the race before it is a rerun. The end race after four fast reads
  // at code 15 counts as one too, which only a target below the lowest band gives.
  always @(posedge ctrl.band_search.gate)
    if (rst_n === 1'b1 && pump_at < 0.0) begin
      if (race_band.size() > 0 && race_band[race_band.size() - 1] == ctrl.band_search.band)
        reruns++;
      race_start.push_back($realtime);
      race_band.push_back(ctrl.band_search.band);
    end

  always @(negedge ctrl.band_search.gate)
    if (rst_n === 1'b1 && pump_at < 0.0 && race_end.size() < race_start.size())
      race_end.push_back($realtime);

  always @(posedge pump_en)
    if (rst_n === 1'b1 && pump_at < 0.0)
      pump_at = $realtime;

  initial begin
    void'($value$plusargs("ref_hz=%f", ref_hz));
    period = 1.0 / ref_hz;
    monitor.period_s = period;
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("max_us=%f", max_us));
    if ($value$plusargs("static_error_s=%f", static_error_s))
      model.static_error_s = static_error_s;
    void'($value$plusargs("runt_every=%d", runt_every));
    void'($value$plusargs("runt_us=%f", runt_us));
    if (runt_every < 0)
      $fatal(1, "cold_start_tb: +runt_every must be 0 (no runts) or a cycle count");
    // a runt corrupts the reference period that the pull check reads, and the search under runts
    // may release a band out of reach, which is what the watchdog is there for
    if (runt_every > 0)
      model.pull_check = 1'b0;
    if (max_us < 40.0)
      $fatal(1, "cold_start_tb: +max_us must be at least 40, twice the cold-start limit");
    if ($value$plusargs("trace=%s", trace_file)) begin
      monitor.trace = $fopen(trace_file, "w");
      $fwrite(monitor.trace, "t_s,phase_error_s\n");
    end

    // Reset pulse of 1 ps, and every time printed counts from its release
    rst_n = 1'b0;
    #(RELEASE_S * 1.0e9) rst_n = 1'b1;

    // Run until the error has stayed under 20 ps for hold_us, or has settled somewhere else
    while ($realtime < max_us * 1.0e3 && !(band_valid_at >= 0.0 && (monitor.settled_for() >= hold_us * 1.0e-6
                                                                   || monitor.wander(hold_us * 1.0e-6) < 2.0e-12)))
      #(CHECK_S * 1.0e9);
    final_error = monitor.final_error(40);
    settled_at = monitor.settled_near(final_error);

    $display("race_mode = %s", setup.race);
    $display("ref_hz = %.6e", ref_hz);
    $display("override = %0d", setup.override);
    $display("band = %0d", band);
    $display("band_valid = %0d", band_valid);
    $display("search_us = %.4f", band_valid_at < 0.0 ? -1.0 : band_valid_at * 1.0e-3 - RELEASE_S * 1.0e6);
    if (band_valid_at >= 0.0)
      $display("release_pull_mhz = %.3f", release_pull_hz * 1.0e-6);
    $display("cal_fail = %0d", cal_fail);
    $display("lock = %0d", lock);
    $display("vctrl_v = %.4f", model.vctrl);
    $display("final_phase_error_ps = %.3f", final_error * 1.0e12);
    $display("acquisition_us = %.4f", settled_at < 0.0 ? -1.0 : (settled_at - RELEASE_S) * 1.0e6);
    $display("assertion_errors = %0d", model.assertion_errors());
    $display("static_error_ps = %.3f", model.static_error_s * 1.0e12);
    if (bias_done_at >= 0.0)
      $display("timeline_bias_us = %.4f", bias_done_at * 1.0e-3 - RELEASE_S * 1.0e6);
    foreach (race_start[i]) begin
      $display("timeline_race%0d_start_us = %.4f", i + 1, race_start[i] * 1.0e-3 - RELEASE_S * 1.0e6);
      if (i < race_end.size())
        $display("timeline_race%0d_end_us = %.4f", i + 1, race_end[i] * 1.0e-3 - RELEASE_S * 1.0e6);
      $display("timeline_race%0d_band = %0d", i + 1, race_band[i]);
    end
    $display("races = %0d", race_start.size());
    $display("race_reruns = %0d", reruns);
    $display("searches = %0d", searches);
    if (pump_at >= 0.0)
      $display("timeline_pump_us = %.4f", pump_at * 1.0e-3 - RELEASE_S * 1.0e6);
    if (monitor.trace != 0)
      $fclose(monitor.trace);
    // A loop that never stays under 20 ps gets the run's whole length, a bound that no row can pass
    if (monitor.settled_for() < hold_us * 1.0e-6) begin
      $display("settled = 0");
      $display("note: the phase error did not stay under 20 ps for %0.1f us within the %0.1f us run, it ends at %0.1f ps",
               hold_us, max_us, final_error * 1.0e12);
      $display("cold_start_us = %.4f", max_us);
    end else begin
      $display("settled = 1");
      $display("cold_start_us = %.4f", (monitor.streak_start - RELEASE_S) * 1.0e6);
    end
    $finish;
  end
endmodule

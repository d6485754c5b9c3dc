// ALRIC control logic, reference (ref_clk) and divided oscillator (fb) domains
module alric_ctrl (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       wide,
  input  logic       late,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic [3:0] band,
  output logic [5:0] icp,
  output logic [4:0] rsel,
  output logic       preset,
  output logic       tail_fast,
  output logic       pump_en,
  output logic       div_rst_n,
  output logic       pfd_rst,
  output logic       arm,
  output logic       lock,
  output logic       ref_lost,
  output logic       cal_busy,
  output logic       cal_fail,
  output logic       band_valid,
  output logic       fb_missing
);

  logic       ref_rst_n;
  logic       fb_rst_n;
  logic       override_enable;
  logic [3:0] override_band;
  logic [1:0] race_mode;
  logic       fast_acquisition;
  logic       window_codes;
  logic       quiet;
  logic       wide_sync;
  logic       watchdog_acted;
  logic [5:0] icp_code;
  logic [4:0] rsel_code;
  logic       recalibrate;
  logic       loss_flag;
  logic       ref_silent;
  logic       ref_stretched;
  logic       clear_request;
  logic       clear_ack;
  logic       running;
  logic       search_start;
  logic       search_abort;
  logic       search_done;
  logic       search_fail;
  logic       search_fb_missing;
  logic [3:0] search_band;
  logic       search_divider_run;
  logic       search_detector_run;
  logic       search_arm;
  logic       pump_run;
  logic       lock_hold;
  logic       locked;
  logic       ref_lost_sync;

  // reset release, one per domain
  synchroniser ref_reset (.clk(ref_clk), .rst_n, .d(1'b1), .q(ref_rst_n));
  synchroniser fb_reset (.clk(fb), .rst_n, .d(1'b1), .q(fb_rst_n));

  registers registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .write_enable(reg_we), .address(reg_addr), .write_data(reg_wdata), .read_data(reg_rdata),
    .icp(icp_code), .rsel(rsel_code), .override_enable, .override_band, .race_mode, .fast_acquisition, .recalibrate,
    .band, .band_valid, .cal_busy, .cal_fail, .fb_missing, .watchdog_acted,
    .lock(locked && !lock_hold), .ref_lost(ref_lost_sync)
  );

  sequencer sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .recalibrate, .override_enable, .fast_acquisition, .quiet, .wide_sync, .locked, .override_band, .loss_flag,
    .clear_ack,
    .search_band, .search_divider_run, .search_detector_run, .search_arm, .search_done, .search_fail, .search_fb_missing,
    .search_start, .search_abort, .clear_request, .running,
    .bias_en, .band, .band_valid, .preset, .tail_fast, .pump_run, .div_rst_n, .pfd_rst, .arm, .window_codes,
    .cal_busy, .cal_fail, .fb_missing, .watchdog_acted, .lock_hold
  );

  band_search band_search (
    .ref_clk, .ref_rst_n, .fb, .fb_rst_n,
    .start(search_start), .abort(search_abort), .race_mode, .phase_late(late), .ref_silent, .ref_stretched,
    .band(search_band), .divider_run(search_divider_run), .detector_run(search_detector_run), .arm(search_arm), .done(search_done), .fail(search_fail), .fb_missing(search_fb_missing)
  );

  ref_monitor ref_monitor (
    .ref_clk, .ref_rst_n, .fb, .fb_rst_n, .running, .clear_request,
    .ref_lost, .loss_flag, .ref_silent, .ref_stretched, .clear_ack
  );

  lock_detect lock_detect (
    .clk(ref_clk), .rst_n(ref_rst_n), .wide, .hold(lock_hold), .wide_sync, .quiet, .lock(locked)
  );

  synchroniser ref_lost_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_sync));

  // window codes, which keep the loop's damping
  assign icp  = window_codes ? 6'd63 : icp_code;
  assign rsel = window_codes ? 5'd13 : rsel_code;

  // The fb-domain loss flag gates both outputs directly, because the reference clock that
  // would otherwise clear them may be the one that stopped.
  assign pump_en = pump_run && !loss_flag;
  assign lock    = locked && pump_run && !loss_flag;

endmodule

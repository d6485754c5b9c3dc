// Phase step of the model, started as the transistor settling run, with its code schedule
`timescale 1ns/1fs

module step_tb;
  localparam real PERIOD = 12.5e-9;
  localparam real GRID_START = 5.0e-9;
  // The settling run releases its divider on the ref edge at 42.5 ns
  localparam real SETTLING_RELEASE = 42.5e-9;

  logic ref_clk = 1'b0;
  logic en = 1'b1;
  logic [3:0] band = 4'd6;
  logic [5:0] icp = 6'd38;
  logic [4:0] rsel = 5'd16;
  logic preset = 1'b0;
  logic tail_fast = 1'b0;
  logic pump_en = 1'b1;
  logic div_rst_n = 1'b0;
  logic pfd_rst = 1'b1;
  logic fb;
  logic wide;

  real vpreset;
  real start_error_s = 1.2e-9;
  int cycles = 280;
  int band_code = 6;
  string out_file = "";

  // Codes for window_cycles reference cycles from the detector's release, then the
  // registers' codes from the falling ref edge that ends them
  int window_cycles = 0;
  int window_icp = 38;
  int window_rsel = 16;
  int icp_code = 38;
  int rsel_code = 16;

  real fb_times[$];
  real released;
  real compared_from;
  int stream;

  alric_model dut (
    .ref_clk(ref_clk), .en(en), .band(band), .icp(icp), .rsel(rsel), .preset(preset), .tail_fast(tail_fast),
    .pump_en(pump_en), .div_rst_n(div_rst_n), .pfd_rst(pfd_rst), .arm(1'b0), .fb(fb), .wide(wide), .late()
  );

  initial begin
    #(GRID_START * 1.0e9);
    forever begin
      ref_clk = 1'b1;
      #(PERIOD * 0.5e9);
      ref_clk = 1'b0;
      #(PERIOD * 0.5e9);
    end
  end

  always @(posedge fb) fb_times.push_back($realtime * 1.0e-9);

  initial begin
    real period_640;
    real release_time;
    int waited;

    // the settling run releases its divider at a chosen instant, not through the retime flop
    dut.retime = 1'b0;
    if (!$value$plusargs("vpreset=%f", vpreset))
      $fatal(1, "step_tb: +vpreset=VOLTS is required");
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "step_tb: +out=PATH is required");
    void'($value$plusargs("start_error_s=%f", start_error_s));
    void'($value$plusargs("cycles=%d", cycles));
    if ($value$plusargs("band=%d", band_code))
      band = band_code;
    void'($value$plusargs("window_cycles=%d", window_cycles));
    void'($value$plusargs("window_icp=%d", window_icp));
    void'($value$plusargs("window_rsel=%d", window_rsel));
    void'($value$plusargs("icp=%d", icp_code));
    void'($value$plusargs("rsel=%d", rsel_code));
    if (window_cycles < 0)
      $fatal(1, "step_tb: +window_cycles=%0d is not a cycle count", window_cycles);
    if (window_icp < 0 || window_icp > 63 || icp_code < 0 || icp_code > 63)
      $fatal(1, "step_tb: pump codes %0d and %0d do not fit 6 bits", window_icp, icp_code);
    if (window_rsel < 0 || window_rsel > 31 || rsel_code < 0 || rsel_code > 31)
      $fatal(1, "step_tb: resistor codes %0d and %0d do not fit 5 bits", window_rsel, rsel_code);
    icp = 6'(window_cycles > 0 ? window_icp : icp_code);
    rsel = 5'(window_cycles > 0 ? window_rsel : rsel_code);
    stream = $fopen(out_file, "w");
    if (stream == 0)
      $fatal(1, "step_tb: cannot open %s", out_file);

    // Hold the control voltage while the bias starts
    dut.force_vctrl = vpreset;
    #0.001;
    waited = 3;
    while (GRID_START + waited * PERIOD < alric::start_s + 20.0e-9)
      waited++;
    released = GRID_START + waited * PERIOD;
    compared_from = released + PERIOD;
    // the oscillator's drift counts from the settling run's time 0
    dut.vco.started_at = released - SETTLING_RELEASE;
    #((released - 5.0e-9) * 1.0e9 - $realtime);

    // Release the divider so that its first edge lands start_error_s after the compared ref edge
    period_640 = 4.0 / dut.frequency;
    release_time = compared_from + start_error_s - alric::div_prop_s - 8.0 * period_640;
    dut.div4_phase = 0.0;
    #(release_time * 1.0e9 - $realtime);
    dut.force_vctrl = 0.0;
    div_rst_n = 1'b1;
    #((released + 0.5 * PERIOD) * 1.0e9 - $realtime);
    pfd_rst = 1'b0;

    // Both codes leave the window together
    #(window_cycles * PERIOD * 1.0e9);
    icp = 6'(icp_code);
    rsel = 5'(rsel_code);
    $display("switch_back_s = %.6e", $realtime * 1.0e-9 - released + SETTLING_RELEASE);
  end

  // One line per reference cycle, times shifted onto the settling run's grid
  initial begin
    wait (compared_from > 0.0);
    $fwrite(stream, "t_s,phase_error_s\n");
    #(compared_from * 1.0e9 - $realtime);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      real t_ref;
      real nearest;
      t_ref = $realtime * 1.0e-9;
      #(0.5 * PERIOD * 1.0e9);
      nearest = -1.0;
      foreach (fb_times[i])
        if (fb_times[i] > t_ref - 0.5 * PERIOD && fb_times[i] <= t_ref + 0.5 * PERIOD)
          nearest = fb_times[i];
      while (fb_times.size() > 4)
        void'(fb_times.pop_front());
      if (nearest < 0.0)
        $fatal(1, "step_tb: no fb edge within half a period of the ref edge at %0.3f ns", t_ref * 1.0e9);
      $fwrite(stream, "%.6e,%.6e\n", t_ref - released + SETTLING_RELEASE, nearest - t_ref);
      #(0.5 * PERIOD * 1.0e9);
    end
    $fclose(stream);

    // Loop constants at the preset voltage, for a linear comparison
    $display("loop_icp_a = %.6e", alric::pump_up_a * icp / 38.0);
    $display("loop_r_ohm = %.6e", dut.filter.resistance());
    $display("loop_c1_f = %.6e", alric::c1_f);
    $display("loop_c2_f = %.6e", alric::c2_f);
    $display("loop_kvco_hz_per_v = %.6e",
             (dut.vco.table_frequency(band, vpreset + 0.02) - dut.vco.table_frequency(band, vpreset - 0.02)) / 0.04);
    $display("loop_frequency_hz = %.6e", dut.vco.table_frequency(band, vpreset));
    $display("assertion_errors = %0d", dut.assertion_errors());
    $display("final_vctrl_v = %.5f", dut.vctrl);
    $finish;
  end
endmodule

// Self-checking testbench of alric_ctrl around the real-number model of the analog IP
`timescale 1ns/1fs

module alric_tb;

  localparam real TARGET_HZ = 2.56e9;
  localparam real STEP_HZ = 24.0e6;
  localparam real FB_PERIOD = 12.5;
  localparam int  CONTROL_WINDOW = 4;
  localparam int  CONTROL_RACE = 8;
  // Release error's spread, sampler offset and drift that a phase race must outrun, the
  // budget of the typical model that this bench runs
  localparam real PHASE_WINDOW_NS = 1.15;
  localparam int  WINDOW_ICP = 63;
  localparam int  WINDOW_RSEL = 13;

  // reference
  logic ref_clk = 1'b0;
  real  ref_period = 12.5;
  bit   ref_stop = 1'b0;
  bit   ref_stop_high = 1'b0;
  bit   ref_held = 1'b0;
  int   skip_edges = 0;
  int   extra_edges = 0;

  // runt pulses every runt_every cycles until runt_until (forever when negative)
  int      runt_every = 0;
  realtime runt_until = -1.0;
  int      runt_cycles = 0;
  bit      runt_now = 1'b0;

  // DUT and model
  logic       rst_n;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic       bias_en;
  logic [3:0] band;
  logic [5:0] icp;
  logic [4:0] rsel;
  logic       preset;
  logic       tail_fast;
  logic       pump_en;
  logic       div_rst_n;
  logic       pfd_rst;
  logic       arm;
  logic       late;
  logic       lock;
  logic       ref_lost;
  logic       cal_busy;
  logic       cal_fail;
  logic       band_valid;
  logic       fb_missing;
  logic       fb;
  logic       wide;
  logic       fb_model;
  logic       wide_model;

  // bench-driven fb and wide for the monitor sweep, and wide held high
  bit   fb_from_bench = 1'b0;
  logic fb_bench = 1'b0;
  real  fb_offset = 0.0;
  bit   wide_high = 1'b0;

  assign fb   = fb_from_bench ? fb_bench : fb_model;
  assign wide = fb_from_bench ? 1'b0 : (wide_high ? 1'b1 : wide_model);

  alric_ctrl dut (
    .ref_clk, .fb, .rst_n, .wide, .late, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .band, .icp, .rsel, .preset, .tail_fast, .pump_en, .div_rst_n, .pfd_rst, .arm,
    .lock, .ref_lost, .cal_busy, .cal_fail, .band_valid, .fb_missing
  );

  alric_model model (
    .ref_clk, .en(bias_en), .band, .icp, .rsel, .preset, .tail_fast, .pump_en, .div_rst_n, .pfd_rst, .arm,
    .fb(fb_model), .wide(wide_model), .late
  );

  // Reference generator. A stop holds the clock at the chosen level until released, and the
  // first edge after a stop low is a rising edge at the moment of release. Each extra edge is
  // a pulse of an eighth of a period in the middle of one low half. A runt is a pulse of
  // 0.5 ns starting 3 ns into a low half.
  initial
    forever begin
      ref_clk = 1'b1;
      #(ref_period / 2.0);
      if (ref_stop && ref_stop_high) begin
        ref_held = 1'b1;
        wait (!ref_stop);
        ref_held = 1'b0;
      end
      ref_clk = 1'b0;
      runt_now = runt_every > 0 && (runt_until < 0.0 || $realtime < runt_until);
      if (runt_now)
        runt_cycles++;
      if (extra_edges > 0) begin
        #(ref_period * 3.0 / 16.0);
        ref_clk = 1'b1;
        #(ref_period / 8.0);
        ref_clk = 1'b0;
        #(ref_period * 3.0 / 16.0);
        extra_edges--;
      end else if (runt_now && runt_cycles % runt_every == 0) begin
        #3.0;
        ref_clk = 1'b1;
        #0.5;
        ref_clk = 1'b0;
        #(ref_period / 2.0 - 3.5);
      end else
        #(ref_period / 2.0);
      if (ref_stop && !ref_stop_high) begin
        ref_held = 1'b1;
        wait (!ref_stop);
        ref_held = 1'b0;
      end
      if (skip_edges > 0) begin
        #(ref_period * skip_edges);
        skip_edges = 0;
      end
    end

  // bench fb: the reference delayed by fb_offset
  always @(posedge ref_clk)
    if (fb_from_bench) begin
      fb_bench <= #(fb_offset) 1'b1;
      fb_bench <= #(fb_offset + FB_PERIOD / 2.0) 1'b0;
    end

  // Checks and results

  string case_name = "";
  int    checks = 0;
  int    failures = 0;
  int    seed = 1;
  bit    verbose = 1'b0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("LOGIC FAIL %s %s", case_name, message);
    end else if (verbose)
      $display("LOGIC PASS %s %s", case_name, message);
  endtask

  task automatic figure(input string name, input real value);
    $display("LOGIC FIGURE %s %g", name, value);
  endtask

  // Repeatable pseudo-random numbers from a seed, the same in every simulator
  function automatic int unsigned scramble(input int unsigned value);
    value = value * 32'h9e3779b1 + 32'h7f4a7c15;
    value = (value ^ (value >> 15)) * 32'h85ebca6b;
    value = (value ^ (value >> 13)) * 32'hc2b2ae35;
    return value ^ (value >> 16);
  endfunction

  function automatic real target_hz;
    return 32.0 / (ref_period * 1.0e-9);
  endfunction

  // Race mode of the case: 0 phase race, 1 counted over 128 cycles, 2 counted over 256
  int race_mode = 0;

  function automatic int control_bits;
    return CONTROL_WINDOW + CONTROL_RACE * race_mode;
  endfunction

  function automatic int phase_length;
    return dut.band_search.PHASE_LENGTH;
  endfunction

  // reference cycles in the gate of one race
  function automatic int race_cycles;
    return race_mode == 2 ? 256 : race_mode == 1 ? 128 : phase_length() + 1;
  endfunction

  function automatic real resolution_hz;
    if (race_mode == 0)
      return target_hz() * PHASE_WINDOW_NS / (phase_length() * ref_period);
    return target_hz() / race_cycles();
  endfunction

  // Waits of the search cases. At 256 cycles a race takes 3.4 us and a search up to about 20 us,
  // which the datasheet gives as the longer cold start of that mode.
  function automatic real search_wait(input real base);
    return race_mode == 2 ? base + 25000.0 : base;
  endfunction

  // A cycle inside a race's gate from a random choice: 10 to 109 in a counted gate, 1 to M - 1 in
  // a phase race's
  function automatic int gate_cycle(input int unsigned choice);
    return race_mode == 0 ? 1 + (choice % (phase_length() - 1)) : 10 + (choice % 100);
  endfunction

  // Virtual bank: during the search the oscillator is forced to a chosen frequency for each
  // trial band, so decisions can be placed at any distance from the target.
  bit  virtual_bank = 1'b0;
  real bank_frequency [16];

  task automatic place_bank(input int boundary, input real offset_hz, input real step_hz);
    for (int code = 0; code < 16; code++)
      bank_frequency[code] = target_hz() + offset_hz + (boundary - code) * step_hz;
    virtual_bank = 1'b1;
    force_band_frequency();
  endtask

  task automatic force_band_frequency;
    real offset;
    if (virtual_bank && preset) begin
      offset = bank_frequency[band] - TARGET_HZ;
      model.force_offset_hz = (offset == 0.0) ? 1.0 : offset;
    end
  endtask

  always @(band, preset)
    force_band_frequency();

  // Decisions of the search: the oscillator frequency during each gate against the target
  real gate_frequency;
  int  wrong_decisions = 0;

  always @(posedge ref_clk)
    if (dut.band_search.gate && dut.band_search.cycles == dut.band_search.race_length / 2)
      gate_frequency = model.frequency;

  always @(posedge ref_clk)
    if (dut.band_search.state == 3 && dut.band_search.answered && dut.band_search.done_sync
        && !dut.band_search.abort && !dut.band_search.race_void && !dut.band_search.answer_late
        && !dut.band_search.end_race && rst_n)
      if ((gate_frequency - target_hz() > resolution_hz() && !dut.band_search.fast) ||
          (target_hz() - gate_frequency > resolution_hz() && dut.band_search.fast)) begin
        wrong_decisions++;
        $display("LOGIC NOTE %s band %0d at %.2f MHz from the target read %s", case_name, band,
                 (gate_frequency - target_hz()) / 1.0e6, dut.band_search.fast ? "fast" : "slow");
      end

  // Loop release: band and pull (oscillator under preset minus target) when band_valid rises
  real     release_pull;
  int      release_band;
  int      releases = 0;

  always @(posedge band_valid) begin
    release_band = band;
    release_pull = (virtual_bank ? bank_frequency[band] : model.frequency) - target_hz();
    releases++;
  end

  // fb edges since the last reference edge, for the loss reaction time
  int fb_edges_since_ref = 0;
  always @(posedge fb) fb_edges_since_ref++;
  always @(posedge ref_clk) fb_edges_since_ref = 0;

  // Pump activity inside a window: a detector pulse that reaches an enabled pump, or pump_en rising
  bit pump_window = 1'b0;
  int pump_pulses = 0;
  always @(model.up, model.dn, model.hold, pump_en)
    if (pump_window && (model.up === 1'b1 || model.dn === 1'b1) && pump_en !== 1'b0 && model.hold !== 1'b1)
      pump_pulses++;
  always @(posedge pump_en)
    if (pump_window)
      pump_pulses++;

  // lock rising inside a window
  bit lock_window = 1'b0;
  int early_locks = 0;
  always @(posedge lock)
    if (lock_window)
      early_locks++;

  // Watchdog firings, searches and failures, and the reference edges since the sequencer last
  // started the pump, as the logic counts them (runts included). At a firing the bench can let
  // go of the oscillator, so the watchdog's search sees the real bank.
  localparam int RUN_STATE = 4;
  localparam int FAIL_STATE = 6;
  localparam int WATCH_CYCLES = 1024;
  localparam int BLOCK_CYCLES = 256;
  int      watchdog_firings = 0;
  int      watchdog_failures = 0;
  real     firing_cycles = 0.0;
  real     first_firing_cycles = 0.0;
  realtime watchdog_fired = -1.0;
  int      pump_cycles = 0;
  int      search_starts = 0;
  bit      release_at_watchdog = 1'b0;

  always @(posedge ref_clk) pump_cycles++;
  always @(posedge dut.pump_run) pump_cycles = 0;

  always @(posedge ref_clk)
    if (rst_n === 1'b1) begin
      if (dut.search_start)
        search_starts++;
      if (dut.sequencer.state == RUN_STATE && dut.sequencer.slipping && !dut.recalibrate && !dut.sequencer.loss_seen) begin
        watchdog_firings++;
        watchdog_fired = $realtime;
        firing_cycles = pump_cycles;
        if (watchdog_firings == 1)
          first_firing_cycles = firing_cycles;
        if (dut.sequencer.watchdog_searches == 2'd3)
          watchdog_failures++;
        if (verbose)
          $display("LOGIC NOTE %s %.1f ns watchdog fires %.0f cycles after the pump started, %0d wide in the block",
                   case_name, $realtime, firing_cycles, dut.sequencer.wide_total);
        if (release_at_watchdog) begin
          model.force_offset_hz = 0.0;
          model.force_vctrl = 0.0;
          model.pull_check = 1'b1;
          release_at_watchdog = 1'b0;
        end
      end
    end

  // Pump code changes: the time of the last one, and those made while up or dn was high
  realtime codes_changed = 0.0;
  int      code_changes = 0;
  int      cut_pulses = 0;
  always @(icp, rsel)
    if (rst_n === 1'b1) begin
      codes_changed = $realtime;
      code_changes++;
      if (model.up !== 1'b0 || model.dn !== 1'b0) begin
        cut_pulses++;
        $display("LOGIC NOTE %s %.3f ns codes %0d/%0d changed with up %b dn %b pump_en %b", case_name, $realtime,
                 icp, rsel, model.up, model.dn, pump_en);
      end
    end

  // Trace of the sequence, printed with +verbose
  always @(dut.sequencer.state)
    if (verbose)
      $display("LOGIC NOTE %s %.1f ns sequencer state %0d band %0d valid %b fb %.2f MHz", case_name, $realtime,
               dut.sequencer.state, band, band_valid, model.frequency / 32.0e6);

  always @(posedge ref_clk)
    if (verbose && dut.band_search.state == 3 && dut.band_search.answered && dut.band_search.done_sync)
      $display("LOGIC NOTE %s %.1f ns race band %0d count %0d sampler %b void %b late %b", case_name, $realtime, band,
               dut.band_search.count, dut.band_search.late_sync, dut.band_search.race_void, dut.band_search.answer_late);

  // Helpers

  task automatic wait_until_time(input realtime limit);
    if ($realtime < limit) #(limit - $realtime);
  endtask

  task automatic wait_for_band_valid(input realtime limit, output bit seen);
    while (!band_valid && !cal_fail && $realtime < limit) #25;
    seen = band_valid;
  endtask

  task automatic wait_for_lock(input realtime limit, output bit seen);
    while (!lock && $realtime < limit) #25;
    seen = lock;
  endtask

  task automatic wait_for_fail(input realtime limit, output bit seen);
    while (!cal_fail && $realtime < limit) #25;
    seen = cal_fail;
  endtask

  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    reg_addr = address[2:0];
    reg_wdata = data[7:0];
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input int address, output int data);
    @(negedge ref_clk);
    reg_addr = address[2:0];
    #1;
    data = reg_rdata;
  endtask

  task automatic clear_knobs;
    virtual_bank = 1'b0;
    model.force_offset_hz = 0.0;
    model.force_vctrl = 0.0;
    model.static_error_s = 0.0;
    model.fb_stuck = 1'b0;
    model.div4_phase = -1.0;
    model.pull_check = 1'b1;
    wide_high = 1'b0;
    runt_every = 0;
    runt_cycles = 0;
    release_at_watchdog = 1'b0;
  endtask

  // Reset with a random delay, so the reference, fb and release phases differ from run to run
  task automatic power_up(input int run_seed);
    int delay_ps;
    // a running loop is first preset through a recalibration, so the band never moves under the pump
    if (rst_n && pump_en && !ref_stop) begin
      write_register(3, control_bits() + 1);
      repeat (4) @(posedge ref_clk);
    end
    rst_n = 1'b0;
    delay_ps = scramble(run_seed) % 12500;
    #(20.0 + delay_ps / 1000.0);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    // the race mode is taken when the search starts, after the bias settling
    if (race_mode != 0)
      write_register(3, control_bits());
  endtask

  // A cold start whose oscillator is held offset_hz off from the loop's release, with the
  // watchdog's firings counted from there
  task automatic hold_off_from_release(input int run_seed, input real offset_hz, output bit seen);
    clear_knobs();
    power_up(run_seed);
    wait_for_band_valid($realtime + 20000.0, seen);
    wait (pump_en);
    model.force_offset_hz = offset_hz;
    watchdog_firings = 0;
  endtask

  task automatic stop_reference(input bit high);
    ref_stop_high = high;
    ref_stop = 1'b1;
    wait (ref_held);
  endtask

  // Cases

  // Outputs seen unknown while watched, one bit each
  bit        watch_unknown = 1'b0;
  bit [16:0] unknown_seen = '0;

  function automatic bit [16:0] unknown_mask;
    return {$isunknown(arm), $isunknown(reg_rdata), $isunknown(bias_en), $isunknown(band), $isunknown(icp), $isunknown(rsel),
            $isunknown(preset), $isunknown(tail_fast), $isunknown(pump_en), $isunknown(div_rst_n), $isunknown(pfd_rst), $isunknown(lock),
            $isunknown(ref_lost), $isunknown(cal_busy), $isunknown(cal_fail), $isunknown(band_valid),
            $isunknown(fb_missing)};
  endfunction

  always @(arm, reg_rdata, bias_en, band, icp, rsel, preset, tail_fast, pump_en, div_rst_n, pfd_rst, lock, ref_lost, cal_busy,
           cal_fail, band_valid, fb_missing, watch_unknown)
    if (watch_unknown) begin
      unknown_seen |= unknown_mask();
      if (verbose && unknown_mask() != 0)
        $display("LOGIC NOTE %s %.1f ns unknown outputs %b", case_name, $realtime, unknown_mask());
    end

  // Reset from power-up with the reference running, then a cold start, every output watched
  task automatic case_reset;
    int unknown;
    int value;
    bit seen;
    clear_knobs();
    #(3 * ref_period);
    watch_unknown = 1'b1;
    check(tail_fast === 1'b1 && preset === 1'b1, "tail_fast and preset high in reset");
    rst_n = 1'b1;
    wait_for_lock(40000.0, seen);
    check(seen, "cold start reaches lock");
    check(tail_fast === 1'b0, "tail_fast low in lock");
    read_register(0, value);
    check(value == 38, $sformatf("icp resets to 38, read %0d", value));
    read_register(1, value);
    check(value == 16, $sformatf("rsel resets to 16, read %0d", value));
    watch_unknown = 1'b0;
    unknown = $countones(unknown_seen);
    figure("unknown_outputs", unknown);
    check(unknown == 0, $sformatf("%0d outputs unknown from 3 cycles into reset to lock (%b)", unknown, unknown_seen));
  endtask

  // Boundaries: the decision at one trial band sees the given error, its neighbours one band
  // step further away
  task automatic case_boundaries(input real resolutions);
    bit seen;
    int boundary;
    real offset;
    for (int sign = -1; sign <= 1; sign += 2)
      for (int run = 0; run < 20; run++) begin
        clear_knobs();
        boundary = 2 + (scramble(seed * 1000 + run * 2 + (sign + 1) / 2) % 12);
        offset = sign * resolutions * resolution_hz();
        place_bank(boundary, offset, STEP_HZ);
        wrong_decisions = 0;
        power_up(seed * 7919 + run * 31 + sign);
        wait_for_band_valid($realtime + search_wait(15000.0), seen);
        check(seen && !cal_fail, $sformatf("search ends with a band (boundary %0d, %+.1f resolutions, run %0d)",
                                            boundary, sign * resolutions, run));
        check(wrong_decisions == 0, $sformatf("%0d wrong decisions over the resolution (boundary %0d, run %0d)",
                                              wrong_decisions, boundary, run));
        check(release_pull >= -resolution_hz() && release_pull <= STEP_HZ + resolution_hz(),
              $sformatf("pull %.1f MHz of band %0d inside [-resolution, step + resolution] (run %0d)",
                        release_pull / 1.0e6, release_band, run));
      end
  endtask

  // Race length. In the first two layouts the trial bands next to the target sit one resolution
  // less 1 MHz above or below it. In the third every band above the target sits at +(resolution
  // - 1 MHz) and every band below at -(resolution - 1 MHz), so every decision is that close.
  task automatic case_race_length;
    bit seen;
    int boundary;
    int length;
    real resolution;
    real offset;
    length = race_cycles();
    resolution = resolution_hz();
    for (int layout = 0; layout < 3; layout++)
      for (int run = 0; run < (layout == 2 ? 5 : 10); run++) begin
        clear_knobs();
        boundary = 3 + (scramble(seed * 4000 + run * 3 + layout + length) % 10);
        if (layout == 2) begin
          for (int code = 0; code < 16; code++)
            bank_frequency[code] = target_hz() + (code <= boundary ? 1.0 : -1.0) * (resolution - 1.0e6);
          virtual_bank = 1'b1;
          force_band_frequency();
        end else begin
          offset = layout ? (STEP_HZ - resolution + 1.0e6) : (resolution - 1.0e6);
          place_bank(boundary, offset, STEP_HZ);
        end
        wrong_decisions = 0;
        power_up(seed * 613 + run * 17 + layout);
        // At M = 256 a bank with every band one resolution off repeats each marginal race, so the
        // search may run ten races of about 3.4 us
        wait_for_band_valid($realtime + (length == 256 ? 40000.0 : 25000.0), seen);
        check(seen && !cal_fail, $sformatf("search at M = %0d ends with a band (layout %0d, run %0d)", length, layout, run));
        check(wrong_decisions == 0, $sformatf("%0d wrong decisions at M = %0d (layout %0d, run %0d)", wrong_decisions,
                                              length, layout, run));
        check(release_pull >= -resolution && release_pull <= STEP_HZ + resolution,
              $sformatf("pull %.1f MHz of band %0d at M = %0d inside the pull range (layout %0d, run %0d)",
                        release_pull / 1.0e6, release_band, length, layout, run));
      end
  endtask

  // Reference stopped for 10 us in each phase of the search, then a new search
  task automatic case_search_loss;
    bit seen;
    int reference_band;
    real reference_pull;
    realtime returned;
    clear_knobs();
    power_up(seed);
    wait_for_band_valid($realtime + search_wait(20000.0), seen);
    reference_band = release_band;
    reference_pull = release_pull;
    check(seen, $sformatf("undisturbed search picks band %0d (pull %.1f MHz)", reference_band, reference_pull / 1.0e6));

    for (int phase = 0; phase < 6; phase++) begin
      clear_knobs();
      power_up(seed + phase + 1);
      if (phase == 0)
        #(200 + (scramble(seed + phase) % 400));
      else if (phase == 1)
        wait (dut.band_search.state == 1 && dut.band_search.cycles == 3);
      else begin
        repeat (phase - 2) begin
          wait (dut.band_search.gate);
          wait (!dut.band_search.gate);
        end
        wait (dut.band_search.gate && dut.band_search.cycles == (race_mode == 0 ? gate_cycle(scramble(seed + phase))
                                                                    : 40 + (scramble(seed + phase) % 60)));
      end
      releases = 0;
      stop_reference(scramble(seed + 10 * phase) % 2);
      #10000;
      check(!band_valid, $sformatf("no band_valid during a loss in phase %0d", phase));
      ref_stop = 1'b0;
      returned = $realtime;
      wait_for_band_valid(returned + search_wait(20000.0), seen);
      check(seen && !cal_fail, $sformatf("new search after a loss in phase %0d", phase));
      check(release_band == reference_band || (release_pull >= -resolution_hz() && release_pull <= STEP_HZ + resolution_hz()),
            $sformatf("band %0d after a loss in phase %0d, undisturbed %0d", release_band, phase, reference_band));
      check(releases == 1, $sformatf("one band released after a loss in phase %0d, saw %0d", phase, releases));
      wait_for_lock(returned + search_wait(20000.0), seen);
      check(seen, $sformatf("lock within %.0f us of the return in phase %0d (%.2f us)", search_wait(20000.0) / 1000.0, phase,
                            ($realtime - returned) / 1000.0));
    end
  endtask

  // fb missing: the watchdog ends the search
  task automatic case_fb_missing;
    bit seen;
    realtime started;
    realtime limit;
    clear_knobs();
    model.fb_stuck = 1'b1;
    power_up(seed);
    started = $realtime;
    limit = started + (128 + 2 * race_cycles() + 16 + 8) * ref_period;
    wait_for_fail(limit, seen);
    check(seen && fb_missing && !band_valid,
          $sformatf("fb held low with %0d-cycle races gives cal_fail and fb_missing within the watchdog", race_cycles()));
    check(!cal_busy, "cal_busy falls with the watchdog");

    // fb stops in the third race
    clear_knobs();
    power_up(seed + 3);
    repeat (2) begin
      wait (dut.band_search.gate);
      wait (!dut.band_search.gate);
    end
    wait (dut.band_search.state == 1);
    model.fb_stuck = 1'b1;
    started = $realtime;
    wait_for_fail(started + (2 * race_cycles() + 16 + 8) * ref_period, seen);
    check(seen && fb_missing && !band_valid, "fb lost in the third race gives cal_fail and fb_missing within the watchdog");
  endtask

  // Status outputs during a 10 us loss
  task automatic case_status_loss;
    bit seen;
    int lost_edges;
    int lock_edges;
    realtime returned;
    clear_knobs();
    power_up(seed);
    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "cold start locks");
    for (int level = 0; level < 2; level++) begin
      #2000;
      check(lock && !ref_lost, "locked with the reference present");
      stop_reference(level);
      lost_edges = -1;
      lock_edges = -1;
      while (fb_edges_since_ref < 20 && (lost_edges < 0 || lock_edges < 0)) begin
        @(posedge fb);
        #0.1;
        if (ref_lost && lost_edges < 0) lost_edges = fb_edges_since_ref;
        if (!lock && lock_edges < 0) lock_edges = fb_edges_since_ref;
      end
      check(lost_edges >= 0 && lost_edges <= 7,
            $sformatf("ref_lost %0d fb cycles after the reference stopped %s", lost_edges, level ? "high" : "low"));
      check(lock_edges >= 0 && lock_edges <= 8,
            $sformatf("lock falls %0d fb cycles after the reference stopped %s", lock_edges, level ? "high" : "low"));
      #10000;
      check(ref_lost && !lock && !pump_en, "ref_lost high, lock and pump_en low through the loss");
      ref_stop = 1'b0;
      returned = $realtime;
      #200;
      check(!ref_lost, "ref_lost falls within 200 ns of the return");
      check(!lock, "no lock straight after the return");
      wait_for_lock(returned + 10000.0, seen);
      check(seen && band_valid && !cal_busy, $sformatf("lock again %.2f us after the return, band kept",
                                                     ($realtime - returned) / 1000.0));
    end
  endtask

  // The first watchdog firing since the count was cleared came 1024 to 1280 cycles after the pump started
  task automatic check_first_firing(input string label);
    check(watchdog_firings >= 1 && first_firing_cycles > WATCH_CYCLES - 1.5
          && first_firing_cycles < WATCH_CYCLES + BLOCK_CYCLES + 0.5,
          $sformatf("%s: watchdog fires %.0f cycles after the pump started (%0d firings)", label,
                    first_firing_cycles, watchdog_firings));
  endtask

  // The band in use can pull the oscillator to the target inside the pump's range
  function automatic bit band_reaches;
    return model.vco.table_frequency(band, alric::pump_low_v) <= target_hz()
           && model.vco.table_frequency(band, alric::pump_high_v) >= target_hz();
  endfunction

  task automatic wait_for_firing(input realtime limit, output bit seen);
    int earlier;
    earlier = watchdog_firings;
    while (watchdog_firings == earlier && $realtime < limit) @(posedge ref_clk);
    seen = watchdog_firings != earlier;
  endtask

  task automatic read_status(output int value);
    read_register(4, value);
  endtask

  // Lock must not show for an oscillator off target, and must show for a settled loop with offset
  task automatic case_lock_offset;
    bit seen;
    realtime released;
    real offset;
    real held [3];
    held[0] = 3.0e6;
    held[1] = 5.0e6;
    held[2] = -5.0e6;
    for (int index = 0; index < 3; index++) begin
      hold_off_from_release(seed + index, held[index], seen);
      released = $realtime;
      wait_for_lock(released + 20000.0, seen);
      check(!seen, $sformatf("no lock in 20 us with the oscillator held %.0f MHz off", held[index] / 1.0e6));
      check_first_firing($sformatf("oscillator held %.0f MHz off", held[index] / 1.0e6));
    end

    // The control limit on the far side from the target. A band released at the top of the pull
    // budget reaches the target right at the near limit.
    clear_knobs();
    power_up(seed + 5);
    wait_for_band_valid($realtime + 20000.0, seen);
    wait (pump_en);
    model.force_vctrl = release_pull > 0.0 ? alric::pump_high_v : alric::pump_low_v;
    watchdog_firings = 0;
    // the watchdog's search would otherwise run on the held vctrl and release a band out of reach
    release_at_watchdog = 1'b1;
    released = $realtime;
    seen = 1'b0;
    offset = model.frequency - target_hz();
    while ($realtime < released + 20000.0 && release_at_watchdog) begin
      @(posedge ref_clk);
      seen |= lock;
    end
    check(!seen, $sformatf("no lock with vctrl held at the control limit (%.0f MHz off) until the watchdog lets it go",
                           offset / 1.0e6));
    wait_until_time(released + 20000.0);
    check_first_firing("vctrl held at the control limit");

    // a trial band within 5 MHz of the target during the search
    clear_knobs();
    place_bank(5, 3.0e6, STEP_HZ);
    power_up(seed + 6);
    released = $realtime;
    while (!band_valid && !cal_fail && $realtime < 20000.0 + released) begin
      #25;
      if (lock) break;
    end
    check(!lock && band_valid, "lock stays low through a search with a trial band 3 MHz from the target");

    // settled loop with 40 ps of static error
    clear_knobs();
    model.static_error_s = 40.0e-12;
    power_up(seed + 7);
    released = $realtime;
    wait_for_lock(released + 20000.0, seen);
    check(seen, $sformatf("lock with 40 ps of static error (%.2f us from reset)", ($realtime - released) / 1000.0));
    #3000;
    check(lock, "lock holds with 40 ps of static error");
    figure("static_error_phase_ps", model.phase_error * 1.0e12);
  endtask

  // Relock over several phases of the unreset 640 MHz clock
  task automatic case_relock_phase;
    bit seen;
    realtime returned;
    real first_error;
    clear_knobs();
    power_up(seed);
    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "cold start locks");
    for (int phase = 0; phase < 8; phase++) begin
      model.div4_phase = phase / 8.0;
      stop_reference(1'b0);
      #10000;
      ref_stop = 1'b0;
      returned = $realtime;
      wait (!pfd_rst);
      @(posedge pump_en);
      @(posedge model.up, posedge model.dn);
      #3;
      first_error = model.phase_error;
      check(first_error > -1.5e-9 && first_error < 1.5e-9,
            $sformatf("first phase error %.2f ns after relock at 640 MHz phase %.3f", first_error * 1.0e9, phase / 8.0));
      wait_for_lock(returned + 8000.0, seen);
      check(seen, $sformatf("lock %.2f us after the return at 640 MHz phase %.3f", ($realtime - returned) / 1000.0, phase / 8.0));
    end
  endtask

  // Reference return at every fb phase: no pump pulse before the release, no early lock
  task automatic case_return_phase;
    bit seen;
    realtime returned;
    realtime released;
    clear_knobs();
    power_up(seed);
    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "cold start locks");
    for (int step = 0; step < 25; step++) begin
      stop_reference(1'b0);
      #10000;
      @(posedge fb_model);
      #(0.5 * step);
      pump_pulses = 0;
      pump_window = 1'b1;
      ref_stop = 1'b0;
      returned = $realtime;
      early_locks = lock;
      lock_window = 1'b1;
      @(negedge pfd_rst);
      pump_window = 1'b0;
      released = $realtime;
      check(pump_pulses == 0,
            $sformatf("no pump pulse between the return and the release (return %.1f ns after fb, %0d pulses)",
                      0.5 * step, pump_pulses));
      #(256 * ref_period);
      lock_window = 1'b0;
      check(early_locks == 0, $sformatf("no lock before the relock settles (return %.1f ns after fb)", 0.5 * step));
      wait_for_lock(returned + 8000.0, seen);
      check(seen, $sformatf("relock %.2f us after a return %.1f ns after fb", ($realtime - returned) / 1000.0, 0.5 * step));
    end
  endtask

  // Short outages inside each gate
  task automatic case_gate_outage;
    bit seen;
    int reference_band;
    int lengths [4];
    lengths[0] = 1;
    lengths[1] = 3;
    lengths[2] = 10;
    lengths[3] = 40;
    clear_knobs();
    power_up(seed);
    wait_for_band_valid($realtime + search_wait(20000.0), seen);
    reference_band = release_band;
    for (int gate = 0; gate < 4; gate++)
      for (int index = 0; index < 4; index++) begin
        clear_knobs();
        power_up(seed + 10 * gate + index);
        repeat (gate) begin
          wait (dut.band_search.gate);
          wait (!dut.band_search.gate);
        end
        wait (dut.band_search.gate && dut.band_search.cycles == gate_cycle(scramble(seed + gate * 4 + index)));
        @(negedge ref_clk);
        skip_edges = lengths[index];
        wait_for_band_valid($realtime + search_wait(20000.0), seen);
        if (cal_fail)
          check(!band_valid, $sformatf("cal_fail without a band after %0d missing edges in gate %0d", lengths[index], gate + 1));
        else
          check(seen && (release_pull >= -resolution_hz() && release_pull <= STEP_HZ + resolution_hz()),
                $sformatf("band %0d (pull %.1f MHz, undisturbed %0d) after %0d missing edges in gate %0d",
                          release_band, release_pull / 1.0e6, reference_band, lengths[index], gate + 1));
      end
  endtask

  // Monitor sweep: fb locked to the reference at offsets over a whole cycle in 25 ps steps
  task automatic case_monitor_sweep;
    bit seen;
    bit lost;
    clear_knobs();
    power_up(seed);
    write_register(2, 16 + 7);
    fb_offset = 0.0;
    fb_from_bench = 1'b1;
    wait (dut.sequencer.state == 4 && !dut.sequencer.handshake_busy);
    lost = 1'b0;
    for (int step = 0; step < 500; step++) begin
      fb_offset = 0.025 * step;
      repeat (8) begin
        @(posedge ref_clk);
        lost |= ref_lost || dut.loss_flag;
      end
    end
    check(!lost, "no ref_lost with fb swept over a whole reference cycle in 25 ps steps");
    check(lock, "lock holds through the sweep");
    fb_from_bench = 1'b0;
  endtask

  // A loop held 5 MHz fast for 20 us
  task automatic case_fast_loop;
    bit seen;
    bit lost;
    hold_off_from_release(seed, 5.0e6, seen);
    lost = 1'b0;
    seen = 1'b0;
    repeat (1600) begin
      @(posedge ref_clk);
      lost |= ref_lost || dut.loss_flag;
      seen |= lock;
    end
    check(!lost, "no ref_lost with the loop held 5 MHz fast for 20 us");
    check(!seen, "no lock with the loop held 5 MHz fast for 20 us");
    check_first_firing("loop held 5 MHz fast");
  endtask

  // A reference too slow for the search ends in cal_fail
  task automatic case_slow_reference;
    bit seen;
    clear_knobs();
    ref_period = 50.0;
    power_up(seed);
    wait_for_fail($realtime + 100000.0, seen);
    check(seen && !band_valid, "a 20 MHz reference ends in cal_fail");
    check(!ref_lost, "no ref_lost with a 20 MHz reference");
    ref_period = 12.5;
  endtask

  // A reference outside the bank's reach
  task automatic case_reach(input real reference_hz);
    bit seen;
    clear_knobs();
    ref_period = 1.0e9 / reference_hz;
    power_up(seed);
    wait_for_fail($realtime + 30000.0, seen);
    check(seen && !band_valid, $sformatf("a %.1f MHz reference (%.3f GHz) sets cal_fail", reference_hz / 1.0e6,
                                        target_hz() / 1.0e9));
    figure("cal_fail", cal_fail);
    ref_period = 12.5;
  endtask

  // Registers, override and recalibration while running
  task automatic case_registers;
    bit seen;
    int value;
    int searched;
    clear_knobs();
    power_up(seed);
    read_register(3, value);
    check(value == CONTROL_WINDOW, $sformatf("control resets to %0d (window on), read %0d", CONTROL_WINDOW, value));
    read_register(2, value);
    check(value[4] == 1'b0, "band override resets off");
    write_register(0, 37);
    write_register(1, 21);
    read_register(0, value);
    check(value == 37 && icp == 37, $sformatf("icp written 37, read %0d, output %0d", value, icp));
    read_register(1, value);
    check(value == 21 && rsel == 21, $sformatf("rsel written 21, read %0d, output %0d", value, rsel));
    write_register(0, 38);
    write_register(1, 16);
    write_register(6, 255);
    read_register(6, value);
    check(value == 0, "unused address reads 0");

    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "cold start locks");
    searched = band;
    read_register(4, value);
    check(value == 8'b0001_0001, $sformatf("status reads band_valid and lock, read %b", value[7:0]));
    read_register(5, value);
    check(value == band, $sformatf("band reads %0d, output %0d", value, band));

    // Override while running takes effect at the recalibration. The neighbour across the
    // target's band boundary is the other band that the model can pull to the target.
    write_register(2, 16 + (searched ^ 1));
    #1000;
    check(band == searched && lock, "override write alone leaves the running loop alone");
    write_register(3, control_bits() + 1);
    @(posedge ref_clk);
    @(posedge ref_clk);
    #1;
    check(!band_valid && cal_busy && !lock && preset && !pump_en, "recalibrate clears band_valid and lock and presets the loop");
    wait_for_band_valid($realtime + 5000.0, seen);
    check(seen && band == (searched ^ 1), $sformatf("override band %0d taken, output %0d", searched ^ 1, band));

    // back to the search
    write_register(2, 0);
    write_register(3, control_bits() + 1);
    wait_for_band_valid($realtime + 20000.0, seen);
    check(seen && (band == searched || (release_pull >= -resolution_hz() && release_pull <= STEP_HZ + resolution_hz())),
          $sformatf("recalibration while running finds band %0d (first search %0d, pull %.1f MHz)", band, searched,
                    release_pull / 1.0e6));
    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "lock after the recalibration");
    read_register(3, value);
    check(value == CONTROL_WINDOW, "recalibrate reads back 0");
    for (int mode = 1; mode <= 2; mode++) begin
      write_register(3, CONTROL_WINDOW + CONTROL_RACE * mode);
      read_register(3, value);
      check(value == CONTROL_WINDOW + CONTROL_RACE * mode, $sformatf("race mode %0d reads back, read %0d", mode, value));
    end
    write_register(3, 0);
    read_register(3, value);
    check(value == 0 && icp == 38 && rsel == 16, $sformatf("window off reads back, read %0d", value));
  endtask

  // A code first tried at a step: 8, then 4 or 12, then 2 to 14 even, then odd
  function automatic int first_tried(int step, int unsigned choice);
    case (step)
      0: return 8;
      1: return 4 + 8 * (choice % 2);
      2: return 2 + 4 * (choice % 4);
      default: return 1 + 2 * (choice % 7);
    endcase
  endfunction

  // 10 to 109 cycles into the gate of a step, on a falling reference edge
  task automatic wait_inside_gate(int step, int unsigned choice);
    wait (dut.band_search.gate && dut.band_search.step == 2'(3 - step)
          && dut.band_search.cycles == gate_cycle(choice));
    @(negedge ref_clk);
  endtask

  // Extra reference edges inside the gate of one step. The step's trial band sits the given
  // number of resolutions from the target (positive when fast), and its neighbours one band
  // step further away.
  task automatic case_extra_edges;
    bit seen;
    int boundary;
    int unsigned choice;
    int on_band = 0;
    real resolutions [4];
    resolutions[0] = 0.5;
    resolutions[1] = -0.5;
    resolutions[2] = 1.0;
    resolutions[3] = -1.0;
    for (int step = 0; step < 4; step++)
      for (int index = 0; index < 4; index++)
        for (int edges = 1; edges <= 2; edges++)
          for (int run = 0; run < 3; run++) begin
            clear_knobs();
            choice = scramble(seed * 5003 + step * 97 + index * 13 + edges * 5 + run);
            boundary = first_tried(step, choice);
            place_bank(boundary, resolutions[index] * resolution_hz(), STEP_HZ);
            power_up(seed * 211 + step * 53 + index * 17 + edges * 7 + run);
            wait_inside_gate(step, choice);
            // An earlier decision on a band within a resolution of the target may take another path
            if (band == boundary)
              on_band++;
            else
              $display("LOGIC NOTE %s step %0d tries band %0d, not %0d (run %0d)", case_name, step + 1, band, boundary, run);
            extra_edges = edges;
            wait_for_band_valid($realtime + search_wait(20000.0), seen);
            check(seen && !cal_fail && release_pull >= -resolution_hz() && release_pull <= STEP_HZ + resolution_hz(),
                  $sformatf("band %0d (pull %.1f MHz) after %0d extra edges in step %0d, band %0d at %+.1f resolutions (run %0d)",
                            release_band, release_pull / 1.0e6, edges, step + 1, boundary, resolutions[index], run));
          end
    check(on_band >= 80, $sformatf("extra edges on the intended band in %0d of 96 runs", on_band));
  endtask

  // Missing reference edges inside the gate of a trial band 1.1 to 1.9 resolutions slow. Such a
  // band counts M - 1 or M - 2, and a level of the ref/4 toggle lengthened by three edges can
  // hold only four fb samples there, below the void threshold.
  task automatic case_outage_slow_band;
    bit seen;
    int boundary;
    int unsigned choice;
    real slow;
    for (int step = 0; step < 4; step++)
      for (int edges = 1; edges <= 3; edges++)
        for (int run = 0; run < 8; run++) begin
          clear_knobs();
          choice = scramble(seed * 7057 + step * 101 + edges * 11 + run);
          boundary = first_tried(step, choice);
          slow = 1.1 + 0.1 * run;
          place_bank(boundary, -slow * resolution_hz(), STEP_HZ);
          power_up(seed * 313 + step * 41 + edges * 19 + run);
          wait_inside_gate(step, choice);
          skip_edges = edges;
          wait_for_band_valid($realtime + search_wait(20000.0), seen);
          if (cal_fail)
            check(!band_valid, $sformatf("cal_fail without a band after %0d missing edges in step %0d", edges, step + 1));
          else
            check(seen && release_pull >= -resolution_hz() && release_pull <= STEP_HZ + resolution_hz(),
                  $sformatf("band %0d (pull %.1f MHz) after %0d missing edges in step %0d, band %0d %.1f resolutions slow (run %0d)",
                            release_band, release_pull / 1.0e6, edges, step + 1, boundary, slow, run));
        end
  endtask

  // Wait for a change of the pump codes, or until the limit
  task automatic wait_for_codes(input int want_icp, input int want_rsel, input realtime limit, output bit seen);
    while (!(icp == want_icp && rsel == want_rsel) && $realtime < limit)
      @(icp, rsel, ref_clk);
    seen = icp == want_icp && rsel == want_rsel;
  endtask

  // One fast-acquisition window from the release: the window's codes before the pump starts,
  // the registers unchanged, the switch-back after the given number of periods with up and dn
  // low, and the registers' codes after it
  task automatic check_window(input string label, input int register_icp, input int register_rsel,
                              input real periods);
    bit seen;
    int value;
    realtime opened;
    cut_pulses = 0;
    wait_for_codes(WINDOW_ICP, WINDOW_RSEL, $realtime + 40000.0, seen);
    opened = $realtime;
    check(seen && !pump_en, $sformatf("%s: codes %0d/%0d before the pump starts", label, icp, rsel));
    @(posedge pump_en);
    #1;
    check(icp == WINDOW_ICP && rsel == WINDOW_RSEL, $sformatf("%s: codes %0d/%0d with the pump on", label, icp, rsel));
    read_register(0, value);
    check(value == register_icp, $sformatf("%s: icp register reads %0d in the window", label, value));
    read_register(1, value);
    check(value == register_rsel, $sformatf("%s: rsel register reads %0d in the window", label, value));
    wait_for_codes(register_icp, register_rsel, opened + (periods + 8.0) * ref_period, seen);
    check(seen && ($realtime - opened) / ref_period > periods - 0.01 && ($realtime - opened) / ref_period < periods + 0.01,
          $sformatf("%s: registers' codes %0d/%0d back %.2f periods after the window opened, %.0f expected",
                    label, icp, rsel, ($realtime - opened) / ref_period, periods));
    check(cut_pulses == 0, $sformatf("%s: %0d code changes with up or dn high", label, cut_pulses));
    #(20 * ref_period);
    check(icp == register_icp && rsel == register_rsel && codes_changed < $realtime - 19 * ref_period,
          $sformatf("%s: registers' codes %0d/%0d kept after the window", label, icp, rsel));
  endtask

  // The window on cold starts and relocks, at other register codes, switched off, and held
  // open to its limit by a detector that flags every cycle
  task automatic case_window;
    bit seen;
    realtime returned;
    for (int run = 0; run < 3; run++) begin
      clear_knobs();
      power_up(seed * 37 + run);
      if (run == 1) begin
        write_register(0, 41);
        write_register(1, 18);
      end
      check_window($sformatf("cold start %0d", run), run == 1 ? 41 : 38, run == 1 ? 18 : 16, 81.0);
      wait_for_lock($realtime + 20000.0, seen);
      check(seen, $sformatf("lock after cold start %0d", run));
      stop_reference(run % 2);
      #10000;
      ref_stop = 1'b0;
      returned = $realtime;
      check_window($sformatf("relock %0d", run), run == 1 ? 41 : 38, run == 1 ? 18 : 16, 81.0);
      wait_for_lock(returned + 8000.0, seen);
      check(seen, $sformatf("relock %0d locks %.2f us after the return", run, ($realtime - returned) / 1000.0));
    end

    // window off
    clear_knobs();
    power_up(seed * 37 + 3);
    write_register(3, 0);
    code_changes = 0;
    wait_for_lock($realtime + 20000.0, seen);
    check(seen && code_changes == 0 && icp == 38 && rsel == 16,
          $sformatf("window off: lock with %0d code changes", code_changes));

    // wide held high from the release
    clear_knobs();
    power_up(seed * 37 + 4);
    wait_for_band_valid($realtime + 20000.0, seen);
    wide_high = 1'b1;
    check_window("wide held high", 38, 16, 257.0);
    wide_high = 1'b0;
  endtask

  // Cold start, then 10 to 69 cycles into the window
  task automatic start_inside_window(int salt);
    clear_knobs();
    power_up(salt);
    wait (pump_en);
    repeat (10 + scramble(salt) % 60) @(posedge ref_clk);
  endtask

  // A loss of reference inside the window, then the relock with a window of its own
  task automatic case_window_loss;
    bit seen;
    realtime returned;
    for (int run = 0; run < 4; run++) begin
      start_inside_window(seed * 59 + run);
      code_changes = 0;
      cut_pulses = 0;
      stop_reference(run % 2);
      #10000;
      check(icp == WINDOW_ICP && rsel == WINDOW_RSEL && code_changes == 0 && !pump_en,
            $sformatf("loss %0d: window codes held and the pump off through the loss", run));
      ref_stop = 1'b0;
      returned = $realtime;
      // the relock's window opens on the falling edge in the release cycle, with its codes unchanged
      wait (dut.sequencer.state == 3);
      @(negedge ref_clk);
      check(code_changes == 0 && cut_pulses == 0, $sformatf("loss %0d: no code change before the relock's release", run));
      check_window($sformatf("relock %0d", run), 38, 16, 81.0);
      wait_for_lock(returned + 8000.0, seen);
      check(seen && band_valid, $sformatf("loss %0d inside the window: relock locks %.2f us after the return, band kept",
                                          run, ($realtime - returned) / 1000.0));
    end
  endtask

  // A recalibration inside the window, with the window kept on and switched off
  task automatic case_window_recalibration;
    bit seen;
    for (int run = 0; run < 2; run++) begin
      start_inside_window(seed * 71 + run);
      cut_pulses = 0;
      write_register(3, run == 0 ? CONTROL_WINDOW + 1 : 1);
      wait_for_codes(38, 16, $realtime + 4 * ref_period, seen);
      check(seen && !pump_en && preset && cut_pulses == 0,
            $sformatf("recalibration %0d: registers' codes back with the pump off and up and dn low", run));
      wait_for_band_valid($realtime + 20000.0, seen);
      check(seen && !cal_fail, $sformatf("recalibration %0d: new search ends with a band", run));
      if (run == 0)
        check_window("after the recalibration", 38, 16, 81.0);
      else begin
        code_changes = 0;
        wait (pump_en);
        #(200 * ref_period);
        check(code_changes == 0 && icp == 38 && rsel == 16,
              $sformatf("recalibration with the window off: no window, %0d code changes", code_changes));
      end
      wait_for_lock($realtime + 20000.0, seen);
      check(seen, $sformatf("recalibration %0d: lock", run));
    end
  endtask

  // Exact integration of a code change: C1, C2 and R integrated in the bench from the detector's
  // outputs and the codes, in RK4 steps of at most 10 ps between events, against the model's filter
  real     reference_v2;
  real     reference_v1;
  realtime reference_time;
  bit      reference_on = 1'b0;
  real     reference_error = 0.0;

  function automatic real reference_current;
    if (pump_en !== 1'b1 || model.ready !== 1'b1 || model.hold === 1'b1)
      return alric::pump_leak_a;
    return alric::pump_leak_a + icp / 38.0 * ((model.up === 1'b1 ? alric::pump_up_a : 0.0)
                                              - (model.dn === 1'b1 ? alric::pump_dn_a : 0.0));
  endfunction

  task automatic reference_advance(input real current, input real resistance);
    real total;
    real h;
    int count;
    real k2 [4];
    real k1 [4];
    total = ($realtime - reference_time) * 1.0e-9;
    count = int'(total / 10.0e-12) + 1;
    h = total / count;
    repeat (count) begin
      k2[0] = (current - (reference_v2 - reference_v1) / resistance) / alric::c2_f;
      k1[0] = (reference_v2 - reference_v1) / resistance / alric::c1_f;
      k2[1] = (current - ((reference_v2 + h / 2 * k2[0]) - (reference_v1 + h / 2 * k1[0])) / resistance) / alric::c2_f;
      k1[1] = ((reference_v2 + h / 2 * k2[0]) - (reference_v1 + h / 2 * k1[0])) / resistance / alric::c1_f;
      k2[2] = (current - ((reference_v2 + h / 2 * k2[1]) - (reference_v1 + h / 2 * k1[1])) / resistance) / alric::c2_f;
      k1[2] = ((reference_v2 + h / 2 * k2[1]) - (reference_v1 + h / 2 * k1[1])) / resistance / alric::c1_f;
      k2[3] = (current - ((reference_v2 + h * k2[2]) - (reference_v1 + h * k1[2])) / resistance) / alric::c2_f;
      k1[3] = ((reference_v2 + h * k2[2]) - (reference_v1 + h * k1[2])) / resistance / alric::c1_f;
      reference_v2 += h / 6 * (k2[0] + 2 * k2[1] + 2 * k2[2] + k2[3]);
      reference_v1 += h / 6 * (k1[0] + 2 * k1[1] + 2 * k1[2] + k1[3]);
    end
    reference_time = $realtime;
  endtask

  // The current and resistance that held since the last event are kept until the next one
  real held_current;
  real held_resistance;
  always @(model.up, model.dn, model.hold, pump_en, icp, rsel, posedge ref_clk)
    if (reference_on) begin
      real v2;
      real v1;
      reference_advance(held_current, held_resistance);
      model.filter.state_at($realtime * 1.0e-9, v2, v1);
      if ((v2 - reference_v2) > reference_error || (reference_v2 - v2) > reference_error)
        reference_error = v2 > reference_v2 ? v2 - reference_v2 : reference_v2 - v2;
      if ((v1 - reference_v1) > reference_error || (reference_v1 - v1) > reference_error)
        reference_error = v1 > reference_v1 ? v1 - reference_v1 : reference_v1 - v1;
      held_current = reference_current();
      held_resistance = rsel * alric::r_unit_ohm + alric::r_switch_ohm;
    end

  task automatic case_code_change;
    bit seen;
    real v2;
    real v1;
    clear_knobs();
    power_up(seed * 83);
    wait_for_band_valid($realtime + 20000.0, seen);
    @(posedge pump_en);
    #0.001;
    model.filter.state_at($realtime * 1.0e-9, v2, v1);
    reference_v2 = v2;
    reference_v1 = v1;
    reference_time = $realtime;
    held_current = reference_current();
    held_resistance = rsel * alric::r_unit_ohm + alric::r_switch_ohm;
    reference_error = 0.0;
    reference_on = 1'b1;
    wait_for_codes(38, 16, $realtime + 4000.0, seen);
    check(seen, "window closes");
    #500;
    // register writes land on rising reference edges, inside the detector's pulses
    write_register(0, 47);
    #700;
    write_register(1, 11);
    #700;
    write_register(0, 30);
    write_register(1, 20);
    #700;
    reference_on = 1'b0;
    figure("code_change_error_uv", reference_error * 1.0e6);
    check(reference_error < 5.0e-6, $sformatf("filter within %.2f uV of the bench's own integration through the window, its switch-back and four register writes",
                                              reference_error * 1.0e6));
  endtask

  // Runts every 31 cycles through the first 15 us of a cold start, then a clean reference
  task automatic case_runts_cold_start;
    bit seen;
    int value;
    int first_band;
    realtime ended;
    clear_knobs();
    model.pull_check = 1'b0;
    runt_every = 31;
    watchdog_firings = 0;
    power_up(seed);
    runt_until = $realtime + 15000.0 - 3 * ref_period;
    ended = runt_until;
    wait_for_band_valid($realtime + 20000.0, seen);
    first_band = band;
    $display("LOGIC NOTE %s search under runts leaves band %0d, in reach %b", case_name, first_band, band_reaches());
    wait_until_time(ended);
    release_at_watchdog = 1'b1;
    wait_for_lock(ended + (WATCH_CYCLES + BLOCK_CYCLES) * ref_period + 20000.0, seen);
    figure("runts_lock_us", ($realtime - ended) / 1000.0);
    check(seen, $sformatf("lock %.2f us after the runts end, within one watchdog period and one search",
                          ($realtime - ended) / 1000.0));
    check(!cal_fail && band_reaches(), $sformatf("band %0d in reach at lock, no cal_fail", band));
    check(band == first_band || watchdog_firings >= 1,
          $sformatf("band %0d replaced only by the watchdog (%0d firings)", first_band, watchdog_firings));
    read_status(value);
    check(value[6] == (watchdog_firings > 0), $sformatf("status bit 6 reads %b after %0d firings", value[6],
                                                         watchdog_firings));
  endtask

  // Runts every 97 cycles that never stop: the loop tracks and the watchdog leaves it alone
  task automatic case_runts_sparse;
    bit seen;
    int value;
    int wide_cycles = 0;
    clear_knobs();
    model.pull_check = 1'b0;
    runt_every = 97;
    runt_until = -1.0;
    watchdog_firings = 0;
    search_starts = 0;
    power_up(seed);
    wait_for_band_valid($realtime + 20000.0, seen);
    check(seen && band_reaches(), $sformatf("search under runts every 97 cycles leaves band %0d in reach", band));
    wait (pump_en);
    repeat (WATCH_CYCLES) @(posedge ref_clk);
    repeat (4 * WATCH_CYCLES) begin
      @(posedge ref_clk);
      wide_cycles += dut.wide_sync;
    end
    figure("sparse_wide_percent", 100.0 * wide_cycles / (4 * WATCH_CYCLES));
    check(watchdog_firings == 0 && search_starts == 1,
          $sformatf("no watchdog search in five watchdog periods (%0d firings, %0d searches)", watchdog_firings,
                    search_starts));
    check(!cal_fail && pump_en && band_valid, "pump on, no cal_fail");
    check(wide_cycles < 4 * WATCH_CYCLES / 10,
          $sformatf("loop tracks, wide in %0d of the last %0d cycles", wide_cycles, 4 * WATCH_CYCLES));
    read_status(value);
    check(value[6] == 1'b0, "status bit 6 stays clear");
  endtask

  // The reference returns from a loss 48 MHz (two band steps) lower at the oscillator, out of the
  // stored band's reach
  task automatic case_watchdog_relock;
    bit seen;
    int value;
    int stored;
    realtime returned;
    clear_knobs();
    power_up(seed);
    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "cold start locks");
    stored = band;
    stop_reference(1'b0);
    #10000;
    ref_period = 12.5 * TARGET_HZ / (TARGET_HZ - 2.0 * STEP_HZ);
    model.pull_check = 1'b0;
    watchdog_firings = 0;
    search_starts = 0;
    release_at_watchdog = 1'b1;
    ref_stop = 1'b0;
    returned = $realtime;
    @(posedge pump_en);
    check(band == stored && !band_reaches() && !tail_fast && !preset,
          $sformatf("relock on the stored band %0d, out of reach, with tail_fast and preset low", stored));
    wait_for_firing($realtime + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
    check(seen && search_starts == 0, $sformatf("watchdog fires %.0f cycles after the relock", firing_cycles));
    check_first_firing("relock out of reach");
    @(posedge ref_clk);
    #1;
    check(!band_valid && preset && tail_fast && !pump_en && cal_busy,
          "watchdog search starts with band_valid low, preset and tail_fast high and the pump off");
    wait_for_band_valid($realtime + 20000.0, seen);
    check(seen && !cal_fail && band_reaches(),
          $sformatf("watchdog search leaves band %0d in reach, stored %0d", band, stored));
    wait_for_lock(returned + (WATCH_CYCLES + BLOCK_CYCLES) * ref_period + 20000.0, seen);
    check(seen, $sformatf("lock %.2f us after the return", ($realtime - returned) / 1000.0));
    read_status(value);
    check(value[6] == 1'b1 && value[2] == 1'b0, $sformatf("status reads %b, watchdog bit set", value[7:0]));
    ref_period = 12.5;
  endtask

  // Hold the loop 5 MHz off from its release until the watchdog fires, then let go
  task automatic start_watchdog_search(input int salt, output bit seen);
    hold_off_from_release(salt, 5.0e6, seen);
    release_at_watchdog = 1'b1;
    wait_for_firing($realtime + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
  endtask

  // A loss of reference in the settle cycles and in each step of a watchdog search
  task automatic case_watchdog_loss;
    bit seen;
    bit valid_seen;
    int unsigned choice;
    realtime returned;
    for (int phase = 0; phase < 5; phase++) begin
      start_watchdog_search(seed * 89 + phase, seen);
      check(seen, $sformatf("watchdog fires before the loss in phase %0d", phase));
      releases = 0;
      valid_seen = 1'b0;
      choice = scramble(seed * 97 + phase);
      fork
        begin
          if (phase == 0)
            wait (dut.band_search.state == 1 && dut.band_search.cycles == 3);
          else
            wait_inside_gate(phase - 1, choice);
        end
        while (1) begin
          @(posedge ref_clk);
          valid_seen |= band_valid;
        end
      join_any
      disable fork;
      search_starts = 0;
      stop_reference(choice % 2);
      #10000;
      check(!band_valid && !valid_seen && releases == 0,
            $sformatf("band_valid low from the watchdog through a loss in phase %0d", phase));
      ref_stop = 1'b0;
      returned = $realtime;
      wait_for_band_valid(returned + 20000.0, seen);
      // While a phase race's trial code settles, the divider is in reset and nothing runs on fb, so
      // a loss there only pauses the search, which goes on when the reference returns.
      check(seen && !cal_fail && band_reaches() && releases == 1
            && (search_starts == 1 || (race_mode == 0 && phase == 0 && search_starts == 0)),
            $sformatf("one new search after a loss in phase %0d leaves band %0d (%0d releases, %0d searches)", phase,
                      band, releases, search_starts));
      wait_for_lock(returned + 20000.0, seen);
      check(seen, $sformatf("lock within 20 us of the return in phase %0d (%.2f us)", phase,
                            ($realtime - returned) / 1000.0));
    end
  endtask

  // Runts every 31 cycles that never stop: three watchdog searches, then cal_fail
  task automatic case_watchdog_fail;
    bit seen;
    int value;
    int searches;
    clear_knobs();
    model.pull_check = 1'b0;
    runt_every = 31;
    runt_until = -1.0;
    watchdog_firings = 0;
    watchdog_failures = 0;
    search_starts = 0;
    power_up(seed);
    wait_for_fail($realtime + 4 * (WATCH_CYCLES + BLOCK_CYCLES) * ref_period + 60000.0, seen);
    check(seen && watchdog_firings == 4 && watchdog_failures == 1 && search_starts == 4,
          $sformatf("cal_fail after %0d searches and %0d watchdog firings", search_starts, watchdog_firings));
    check(!pump_en && preset && !band_valid && !cal_busy, "pump off, preset high and band_valid low at cal_fail");
    searches = search_starts;
    repeat (3 * WATCH_CYCLES) begin
      @(posedge ref_clk);
      seen &= cal_fail && !pump_en;
    end
    check(seen && search_starts == searches && watchdog_firings == 4,
          $sformatf("no fourth watchdog search in three periods (%0d searches)", search_starts));
    read_status(value);
    check(value[6] == 1'b1 && value[2] == 1'b1, $sformatf("status reads %b, watchdog and cal_fail bits", value[7:0]));

    // a recalibration on a clean reference clears both and locks
    runt_every = 0;
    model.pull_check = 1'b1;
    write_register(3, control_bits() + 1);
    @(posedge ref_clk);
    read_status(value);
    check(value[6] == 1'b0 && value[2] == 1'b0, $sformatf("recalibrate clears the status to %b", value[7:0]));
    wait_for_lock($realtime + 20000.0, seen);
    check(seen && band_reaches(), "lock after the recalibration");
  endtask

  // A recalibration 600 cycles into the watchdog's count restarts it
  task automatic case_watchdog_recalibration;
    bit seen;
    int value;
    realtime restarted;
    for (int run = 0; run < 2; run++) begin
      hold_off_from_release(seed * 101 + run, 5.0e6, seen);
      repeat (600) @(posedge ref_clk);
      search_starts = 0;
      if (run == 0)
        model.force_offset_hz = 0.0;
      write_register(3, control_bits() + 1);
      repeat (2) @(posedge ref_clk);
      wait_for_band_valid($realtime + 20000.0, seen);
      wait (pump_en);
      restarted = $realtime;
      if (run == 0) begin
        wait_for_lock($realtime + 20000.0, seen);
        repeat (WATCH_CYCLES + BLOCK_CYCLES) @(posedge ref_clk);
        check(seen && lock && watchdog_firings == 0 && search_starts == 1,
              $sformatf("recalibration in the count: one search and lock (%0d searches, %0d firings)", search_starts,
                        watchdog_firings));
        read_status(value);
        check(value[6] == 1'b0, "status bit 6 clear");
      end else begin
        release_at_watchdog = 1'b1;
        wait_for_firing(restarted + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
        check(seen && watchdog_firings == 1, $sformatf("held through the recalibration, one firing %.0f cycles after the new release",
                                                       firing_cycles));
        check_first_firing("held through a recalibration");
        wait_for_lock($realtime + 20000.0, seen);
        check(seen, "lock after the watchdog's search");
      end
    end
  endtask

  // A locked loop over five watchdog periods
  task automatic case_watchdog_quiet;
    bit seen;
    bit held;
    clear_knobs();
    power_up(seed);
    watchdog_firings = 0;
    search_starts = 0;
    wait_for_lock($realtime + 20000.0, seen);
    check(seen, "cold start locks");
    held = 1'b1;
    repeat (5 * WATCH_CYCLES) begin
      @(posedge ref_clk);
      held &= lock;
    end
    check(held && watchdog_firings == 0 && search_starts == 1,
          $sformatf("lock holds over five watchdog periods (%0d firings, %0d searches)", watchdog_firings, search_starts));
  endtask

  // Loops held out of reach from their release: the watchdog searches again, and a lock clears
  // its count of searches
  task automatic case_watchdog_reach;
    bit seen;
    int value;
    real held [3];
    held[0] = 5.0e6;
    held[1] = -5.0e6;
    held[2] = 0.0;
    for (int index = 0; index < 3; index++) begin
      clear_knobs();
      power_up(seed * 103 + index);
      wait_for_band_valid($realtime + 20000.0, seen);
      wait (pump_en);
      if (index == 2)
        model.force_vctrl = 0.4;
      else
        model.force_offset_hz = held[index];
      watchdog_firings = 0;
      release_at_watchdog = 1'b1;
      wait_for_firing($realtime + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
      if (index == 2)
        check_first_firing("vctrl held at 0.4 V");
      else
        check_first_firing($sformatf("held %.0f MHz off", held[index] / 1.0e6));
      @(posedge ref_clk);
      #1;
      check(!band_valid && preset && tail_fast && !pump_en && cal_busy && !lock,
            $sformatf("watchdog search %0d starts with band_valid low, preset and tail_fast high, the pump off", index));
      wait_for_lock($realtime + 20000.0, seen);
      check(seen && band_reaches(), $sformatf("lock after watchdog search %0d", index));
      read_status(value);
      check(value[6] == 1'b1, "status bit 6 set");
    end

    // two searches, lock, two more: the fourth firing is still a search
    hold_off_from_release(seed * 103 + 3, 5.0e6, seen);
    watchdog_failures = 0;
    wait_for_firing($realtime + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
    release_at_watchdog = 1'b1;
    wait_for_firing($realtime + 20000.0 + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
    wait_for_lock($realtime + 20000.0, seen);
    check(seen && watchdog_firings == 2, $sformatf("lock after %0d watchdog searches", watchdog_firings));
    model.force_offset_hz = 5.0e6;
    wait_for_firing($realtime + 20000.0, seen);
    release_at_watchdog = 1'b1;
    wait_for_firing($realtime + 20000.0 + (WATCH_CYCLES + BLOCK_CYCLES + 8) * ref_period, seen);
    wait_for_lock($realtime + 20000.0, seen);
    check(seen && watchdog_firings == 4 && watchdog_failures == 0 && !cal_fail,
          $sformatf("lock clears the count: %0d firings, %0d failures, lock", watchdog_firings, watchdog_failures));
  endtask

  // Case selection

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "no +case= given");
    void'($value$plusargs("seed=%d", seed));
    verbose = $test$plusargs("verbose");
    case_name = name;
    // a case of the counted modes carries the mode in its name
    if (name.len() > 11 && name.substr(name.len() - 11, name.len() - 1) == "_counted128") begin
      race_mode = 1;
      name = name.substr(0, name.len() - 12);
    end else if (name.len() > 11 && name.substr(name.len() - 11, name.len() - 1) == "_counted256") begin
      race_mode = 2;
      name = name.substr(0, name.len() - 12);
    end
    // an event at time 0, so the asynchronous resets act before any clock runs
    rst_n = 1'b0;
    #0;
    model.div4_phase = -1.0;

    if (name == "reset") case_reset();
    else if (name == "registers") case_registers();
    else if (name == "boundary_half") case_boundaries(0.5);
    else if (name == "boundary_one") case_boundaries(1.0);
    else if (name == "boundary_one_half") case_boundaries(1.5);
    else if (name == "race_length") case_race_length();
    else if (name == "search_loss") case_search_loss();
    else if (name == "fb_missing") case_fb_missing();
    else if (name == "status_loss") case_status_loss();
    else if (name == "lock_offset") case_lock_offset();
    else if (name == "relock_phase") case_relock_phase();
    else if (name == "return_phase") case_return_phase();
    else if (name == "gate_outage") case_gate_outage();
    else if (name == "monitor_sweep") case_monitor_sweep();
    else if (name == "fast_loop") case_fast_loop();
    else if (name == "slow_reference") case_slow_reference();
    else if (name == "reach_high") case_reach(92.5e6);
    else if (name == "reach_low") case_reach(68.0e6);
    else if (name == "extra_edges") case_extra_edges();
    else if (name == "outage_slow_band") case_outage_slow_band();
    else if (name == "window") case_window();
    else if (name == "window_loss") case_window_loss();
    else if (name == "window_recalibration") case_window_recalibration();
    else if (name == "code_change") case_code_change();
    else if (name == "runts_cold_start") case_runts_cold_start();
    else if (name == "runts_sparse") case_runts_sparse();
    else if (name == "watchdog_relock") case_watchdog_relock();
    else if (name == "watchdog_loss") case_watchdog_loss();
    else if (name == "watchdog_fail") case_watchdog_fail();
    else if (name == "watchdog_recalibration") case_watchdog_recalibration();
    else if (name == "watchdog_quiet") case_watchdog_quiet();
    else if (name == "watchdog_reach") case_watchdog_reach();
    else $fatal(1, "unknown case %s", name);

    $display("LOGIC CASE %s checks=%0d failures=%0d", case_name, checks, failures);
    $finish;
  end

  // A case that hangs ends here and fails
  initial begin
    realtime limit;
    limit = 2.0e6;
    void'($value$plusargs("limit_ns=%f", limit));
    #(limit);
    check(1'b0, $sformatf("case still running after %.0f us of simulated time", limit / 1000.0));
    $display("LOGIC CASE %s checks=%0d failures=%0d", case_name, checks, failures);
    $finish;
  end

endmodule

// Start-up and relock sequencer on the reference clock. After reset it settles the bias with
// the filter preset, runs the band search (or takes the override band), re-aligns the divider
// and detector and releases the loop. A loss seen while running keeps the band and goes
// through the same re-alignment with no search, unless no band was ever completed, in which
// case it starts again from bias settling. Each release, cold or relock, opens a fast-acquisition
// window of higher pump current and lower resistance, which closes on a falling reference edge
// once 80 cycles have passed and the detector has been quiet for 4 cycles. A loss keeps the
// window's codes until the relock opens a new one, so the codes never change around a loss.
// A lock watchdog searches again when a searched band has not locked 1024 cycles after the
// release and the loop is slipping, and gives up with cal_fail after three such searches.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recalibrate,
  input  logic       override_enable,
  input  logic       fast_acquisition,
  input  logic       quiet,
  input  logic       wide_sync,
  input  logic       locked,
  input  logic [3:0] override_band,
  input  logic       loss_flag,
  input  logic       clear_ack,
  input  logic [3:0] search_band,
  input  logic       search_divider_run,
  input  logic       search_detector_run,
  input  logic       search_arm,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       search_fb_missing,
  output logic       search_start,
  output logic       search_abort,
  output logic       clear_request,
  output logic       running,
  output logic       bias_en,
  output logic [3:0] band,
  output logic       band_valid,
  output logic       preset,
  output logic       tail_fast,
  output logic       pump_run,
  output logic       div_rst_n,
  output logic       pfd_rst,
  output logic       arm,
  output logic       window_codes,
  output logic       cal_busy,
  output logic       cal_fail,
  output logic       fb_missing,
  output logic       watchdog_acted,
  output logic       lock_hold
);

  // The tail reaches 2 % of its current 0.67 us after the bias enable at ss, and tail_fast keeps
  // its filter bypassed through the search, so the rest settles on the bypass.
  localparam int BIAS_CYCLES = 56;
  localparam int RETURN_CYCLES = 4;
  localparam int ALIGN_CYCLES = 4;
  localparam int WINDOW_CYCLES = 80;
  // A loop still slipping after this many cycles is far from lock, so the window closes anyway.
  localparam int WINDOW_LIMIT = 256;

  // lock watchdog
  localparam int WATCH_CYCLES = 1024;
  localparam int BLOCK_CYCLES = 256;
  localparam int WATCH_SEARCHES = 3;

  typedef enum logic [2:0] {SETTLE, SEARCH, ALIGN, RELEASE, RUN, LOSS, FAIL} state_t;

  state_t     state;
  logic [6:0] cycles;
  logic       relocking;
  logic       loss_sync;
  logic       ack_sync;
  logic       handshake_busy;
  logic       loss_seen;
  logic       divider_run;
  logic       detector_release;
  logic       window;
  logic [7:0] window_cycles;
  logic       overridden;
  logic [9:0] run_cycles;
  logic [8:0] wide_cycles;
  logic [8:0] wide_total;
  logic       slipping;
  logic [1:0] watchdog_searches;

  synchroniser loss_synchroniser (.clk, .rst_n, .d(loss_flag), .q(loss_sync));
  synchroniser ack_synchroniser (.clk, .rst_n, .d(clear_ack), .q(ack_sync));

  // The flag of a loss that we are already handling stays set until the pump is back, so it
  // only counts while no clear is in flight and outside the relock's own re-alignment.
  assign handshake_busy = clear_request || ack_sync;
  assign loss_seen = loss_sync && !handshake_busy && !relocking;

  // A loop that tracks through sparse hits shows wide in a few cycles of a block and is left
  // alone, while one out of reach slips and shows it in most. An override band is the host's
  // own choice, so it is never searched again.
  assign wide_total = wide_cycles + 9'(wide_sync);
  assign slipping = run_cycles == 10'(WATCH_CYCLES - 1) && !locked && !overridden
                    && wide_total >= 9'(BLOCK_CYCLES / 2);

  // clear request and acknowledge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      clear_request <= 1'b0;
    else if (ack_sync)
      clear_request <= 1'b0;
    else if ((state == LOSS && cycles == 7'(RETURN_CYCLES - 1) && !band_valid) ||
             (state == RELEASE && relocking) || (state == FAIL && recalibrate))
      clear_request <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= SETTLE;
      cycles           <= '0;
      relocking        <= 1'b0;
      bias_en          <= 1'b0;
      band             <= 4'd8;
      band_valid       <= 1'b0;
      preset           <= 1'b1;
      pump_run         <= 1'b0;
      divider_run      <= 1'b0;
      detector_release <= 1'b0;
      window           <= 1'b0;
      window_cycles    <= '0;
      cal_busy         <= 1'b1;
      cal_fail         <= 1'b0;
      fb_missing       <= 1'b0;
      search_start     <= 1'b0;
      overridden       <= 1'b0;
      run_cycles       <= '0;
      wide_cycles      <= '0;
      watchdog_searches <= '0;
      watchdog_acted   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      bias_en      <= 1'b1;

      if (recalibrate) begin
        state            <= SETTLE;
        cycles           <= '0;
        relocking        <= 1'b0;
        band_valid       <= 1'b0;
        preset           <= 1'b1;
        pump_run         <= 1'b0;
        divider_run      <= 1'b1;
        detector_release <= 1'b0;
        window           <= 1'b0;
        cal_busy         <= 1'b1;
        cal_fail         <= 1'b0;
        fb_missing       <= 1'b0;
        watchdog_searches <= '0;
        watchdog_acted   <= 1'b0;
      end else if (loss_seen && state != LOSS && state != FAIL) begin
        state            <= LOSS;
        cycles           <= '0;
        pump_run         <= 1'b0;
        detector_release <= 1'b0;
        divider_run      <= 1'b1;
      end else
        case (state)
          SETTLE: begin
            divider_run <= 1'b1;
            if (cycles != 7'(BIAS_CYCLES - 1))
              cycles <= cycles + 7'd1;
            else if (!handshake_busy) begin
              if (override_enable) begin
                state      <= ALIGN;
                cycles     <= '0;
                band       <= override_band;
                band_valid <= 1'b1;
                overridden <= 1'b1;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
                overridden   <= 1'b0;
              end
            end
          end

          SEARCH: begin
            band <= search_band;
            if (search_done) begin
              cycles <= '0;
              if (search_fail) begin
                state      <= FAIL;
                cal_busy   <= 1'b0;
                cal_fail   <= 1'b1;
                fb_missing <= search_fb_missing;
              end else begin
                state      <= ALIGN;
                band_valid <= 1'b1;
              end
            end
          end

          ALIGN: begin
            divider_run <= 1'b0;
            cycles    <= cycles + 7'd1;
            if (cycles == 7'(ALIGN_CYCLES - 1)) begin
              state         <= RELEASE;
              divider_run   <= 1'b1;
              window        <= fast_acquisition;
              window_cycles <= '0;
            end
          end

          // The divider's retime flop releases it on this edge, so the detector follows now.
          RELEASE: begin
            state            <= RUN;
            detector_release <= 1'b1;
            preset      <= 1'b0;
            pump_run    <= 1'b1;
            cal_busy    <= 1'b0;
            run_cycles  <= '0;
            wide_cycles <= '0;
          end

          RUN: begin
            if (relocking && !handshake_busy)
              relocking <= 1'b0;
            if (window) begin
              window_cycles <= window_cycles + 8'd1;
              if (window_cycles >= 8'(WINDOW_CYCLES - 1) && (quiet || window_cycles == 8'(WINDOW_LIMIT - 1)))
                window <= 1'b0;
            end

            // watchdog blocks of 256 cycles, judged from cycle 1024 on
            if (run_cycles == 10'(WATCH_CYCLES - 1))
              run_cycles <= 10'(WATCH_CYCLES - BLOCK_CYCLES);
            else
              run_cycles <= run_cycles + 10'd1;
            wide_cycles <= &run_cycles[7:0] ? '0 : wide_total;
            if (locked)
              watchdog_searches <= '0;

            // A watchdog search clears band_valid as a recalibration does, so a loss inside it
            // takes the cold-start path rather than relocking on a trial code.
            if (slipping) begin
              watchdog_acted   <= 1'b1;
              cycles           <= '0;
              relocking        <= 1'b0;
              band_valid       <= 1'b0;
              preset           <= 1'b1;
              pump_run         <= 1'b0;
              detector_release <= 1'b0;
              window           <= 1'b0;
              if (watchdog_searches == 2'(WATCH_SEARCHES)) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state             <= SEARCH;
                search_start      <= 1'b1;
                cal_busy          <= 1'b1;
                watchdog_searches <= watchdog_searches + 2'd1;
              end
            end
          end

          LOSS: begin
            cycles <= cycles + 7'd1;
            if (cycles == 7'(RETURN_CYCLES - 1)) begin
              cycles <= '0;
              if (band_valid) begin
                state     <= ALIGN;
                relocking <= 1'b1;
              end else begin
                state    <= SETTLE;
                preset   <= 1'b1;
                cal_busy <= 1'b1;
              end
            end
          end

          FAIL: ;

          default: state <= SETTLE;
        endcase
    end

  // Outputs to the analog side change on the falling reference edge. The retime flop beside the
  // divider takes div_rst_n on the next rising edge, half a period later, so none of our delays
  // reach the divider's release. The detector is released on the falling edge after that, so its
  // first comparison pairs the divider's first fb edge with the next rising reference edge. The
  // window's codes also change half a period from the detector's pulses.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      div_rst_n    <= 1'b0;
      pfd_rst      <= 1'b1;
      arm          <= 1'b0;
      window_codes <= 1'b0;
    end else begin
      div_rst_n    <= state == SEARCH ? search_divider_run : divider_run;
      pfd_rst      <= !(state == SEARCH ? search_detector_run : detector_release);
      arm          <= state == SEARCH && search_arm;
      window_codes <= window;
    end

  assign search_abort = state == SEARCH && (recalibrate || loss_seen);
  // The divider was stopped until the release, so the monitor's first fb samples of the reference
  // are stale. Its short loss limit waits until they have passed.
  assign running = state == RUN && run_cycles >= 10'd2;
  assign lock_hold = !pump_run || loss_sync;

  // The oscillator's tail filter is bypassed exactly while the loop filter is preset, so every
  // start that presets the loop also restarts the tail fast, and a relock leaves it alone.
  assign tail_fast = preset;

endmodule

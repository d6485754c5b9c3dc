// Four-step binary search of the oscillator band from code 8. By default each step is decided by
// phase races: the trial code settles with the divider and detector in reset, the divider is
// released on a reference edge, and the detector's sampler says whether the PHASE_LENGTH-th fb
// edge came after its reference edge. Two races that agree decide a step and a third settles a
// disagreement. The counted race (a gate of 128 or 256 reference cycles whose fb count is exact to
// one) is the other mode, and it also makes the end race that checks the pull when every decision
// points the same way. Either race is void when the reference goes silent inside its gate; a void
// is run again, and a second void in a row ends the search with cal_fail.
module band_search (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [1:0] race_mode,
  input  logic       phase_late,
  input  logic       ref_silent,
  input  logic       ref_stretched,
  output logic [3:0] band,
  output logic       divider_run,
  output logic       detector_run,
  output logic       arm,
  output logic       done,
  output logic       fail,
  output logic       fb_missing
);

  localparam logic [1:0] COUNTED_128 = 2'd1, COUNTED_256 = 2'd2;

  // comparisons in a phase race
  localparam int PHASE_LENGTH = 16;
  localparam int SETTLE_CYCLES = 4;
  // A confirming race keeps its code, so the divider and detector need only a clean reset.
  localparam int REPEAT_SETTLE_CYCLES = 2;
  // An fb side that answers the opening gate later than this started inside the gate, so its
  // count is short and the race is void.
  localparam int ANSWER_CYCLES = 12;

  typedef enum logic [2:0] {IDLE, SETTLE, GATE, WAIT, FINISH} state_t;

  state_t      state;
  logic [9:0]  cycles;
  logic [9:0]  watchdog;
  logic [9:0]  race_length;
  logic [1:0]  step;
  logic        counted;
  logic        end_race;
  logic        all_fast;
  logic        all_slow;
  logic        void_seen;
  logic        recheck;
  logic        answered;
  logic        answer_late;
  logic        gate;
  logic [1:0]  votes;
  logic        first_vote;

  // fb side
  logic        gate_fb;
  logic        gate_fb_last;
  logic [10:0] count;
  logic        race_void;
  logic        race_stretched;
  logic        race_done;

  synchroniser gate_synchroniser (.clk(fb), .rst_n(fb_rst_n), .d(gate), .q(gate_fb));

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      gate_fb_last   <= 1'b0;
      count          <= '0;
      race_void      <= 1'b0;
      race_stretched <= 1'b0;
      race_done      <= 1'b1;
    end else begin
      gate_fb_last <= gate_fb;
      if (gate_fb && !gate_fb_last) begin
        count          <= 11'd1;
        race_void      <= 1'b0;
        race_stretched <= 1'b0;
        race_done      <= 1'b0;
      end else if (gate_fb) begin
        if (count != 11'h7ff)
          count <= count + 11'd1;
        // A phase race restarts the divider just before its gate opens, so the monitor's first
        // samples after it are stale. Silence counts from the third fb cycle of the gate.
        if (ref_silent && count >= 11'd3)
          race_void <= 1'b1;
        if (ref_stretched && count >= 11'd3)
          race_stretched <= 1'b1;
      end else if (gate_fb_last) begin
        race_done <= 1'b1;
      end
    end

  // ref side
  logic        done_sync;
  logic        late_sync;
  logic        fast;
  logic        marginal;
  logic        too_far;
  logic        decided;
  logic [10:0] end_limit;

  synchroniser done_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(race_done), .q(done_sync));
  synchroniser late_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(phase_late), .q(late_sync));

  // count, the race flags and the sampler are held still from race_done until the next gate opens
  assign fast      = counted ? count >= 11'(race_length) : !late_sync;
  assign marginal  = counted && fast && count <= 11'(race_length) + (race_stretched ? 11'd2 : 11'd1);
  assign end_limit = 11'(race_length) + 11'(race_length >> 6);
  assign too_far   = (band == 4'd0) ? !fast : count >= end_limit;

  // A counted race decides at once. A phase race decides when two agree, or at the third.
  assign decided = counted || votes == 2'd2 || (votes == 2'd1 && fast == first_vote);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= IDLE;
      cycles       <= '0;
      watchdog     <= '0;
      race_length  <= 10'd128;
      step         <= 2'd3;
      band         <= 4'd8;
      counted      <= 1'b1;
      end_race     <= 1'b0;
      all_fast     <= 1'b1;
      all_slow     <= 1'b1;
      void_seen    <= 1'b0;
      recheck      <= 1'b0;
      answered     <= 1'b0;
      answer_late  <= 1'b0;
      gate         <= 1'b0;
      votes        <= '0;
      first_vote   <= 1'b0;
      divider_run  <= 1'b1;
      detector_run <= 1'b0;
      arm          <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      fb_missing   <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state        <= IDLE;
        gate         <= 1'b0;
        divider_run  <= 1'b1;
        detector_run <= 1'b0;
        arm          <= 1'b0;
      end else
        case (state)
          IDLE:
            if (start) begin
              state        <= SETTLE;
              cycles       <= '0;
              watchdog     <= '0;
              counted      <= race_mode == COUNTED_128 || race_mode == COUNTED_256;
              race_length  <= race_mode == COUNTED_256 ? 10'd256
                              : race_mode == COUNTED_128 ? 10'd128 : 10'(PHASE_LENGTH + 1);
              divider_run  <= race_mode == COUNTED_128 || race_mode == COUNTED_256;
              detector_run <= 1'b0;
              step         <= 2'd3;
              band         <= 4'd8;
              end_race     <= 1'b0;
              all_fast     <= 1'b1;
              all_slow     <= 1'b1;
              void_seen    <= 1'b0;
              recheck      <= 1'b0;
              votes        <= '0;
              fail         <= 1'b0;
              fb_missing   <= 1'b0;
            end

          SETTLE, GATE, WAIT: begin
            cycles   <= cycles + 10'd1;
            watchdog <= watchdog + 10'd1;

            // open the gate only once the fb side has closed the last one; a phase race
            // releases the divider with it
            if (state == SETTLE && done_sync
                && cycles >= 10'((!counted && (votes != 2'd0 || void_seen) ? REPEAT_SETTLE_CYCLES : SETTLE_CYCLES) - 1)) begin
              state       <= GATE;
              cycles      <= '0;
              gate        <= 1'b1;
              divider_run <= 1'b1;
              answered    <= 1'b0;
              answer_late <= 1'b0;
            end

            // The retime flop at the divider takes divider_run on the next rising edge, so the
            // detector follows a cycle later and the M-th comparison falls in cycle M of the gate.
            if (state == GATE && !counted) begin
              if (cycles == 10'd0)
                detector_run <= 1'b1;
              if (cycles == 10'(PHASE_LENGTH - 1))
                arm <= 1'b1;
              if (cycles == 10'(PHASE_LENGTH))
                arm <= 1'b0;
            end

            if (state != SETTLE && !done_sync && !answered) begin
              answered    <= 1'b1;
              answer_late <= cycles >= 10'(ANSWER_CYCLES);
            end

            if (state == GATE && cycles == race_length - 10'd1) begin
              state <= WAIT;
              gate  <= 1'b0;
            end

            if (state == WAIT && answered && done_sync) begin
              state    <= SETTLE;
              cycles   <= '0;
              watchdog <= '0;
              if (!counted) begin
                divider_run  <= 1'b0;
                detector_run <= 1'b0;
              end
              if (race_void || answer_late) begin
                void_seen <= 1'b1;
                if (void_seen) begin
                  state <= FINISH;
                  fail  <= 1'b1;
                end
              end else if (marginal && !recheck) begin
                void_seen <= 1'b0;
                recheck   <= 1'b1;
              end else if (!decided) begin
                void_seen  <= 1'b0;
                votes      <= votes + 2'd1;
                first_vote <= fast;
              end else begin
                void_seen <= 1'b0;
                recheck   <= 1'b0;
                votes     <= '0;
                if (end_race) begin
                  state <= FINISH;
                  fail  <= too_far;
                end else begin
                  all_fast <= all_fast && fast;
                  all_slow <= all_slow && !fast;
                  if (!fast)
                    band[step] <= 1'b0;
                  if (step != 2'd0) begin
                    step           <= step - 2'd1;
                    band[step - 1] <= 1'b1;
                  end else if ((all_fast && fast) || (all_slow && !fast)) begin
                    // the end race is a counted one, which resolves the pull's edge in any mode
                    end_race    <= 1'b1;
                    counted     <= 1'b1;
                    divider_run <= 1'b1;
                    if (!counted)
                      race_length <= 10'd128;
                  end else
                    state <= FINISH;
                end
              end
            end else if (watchdog == (race_length << 1) + 10'd15) begin
              state        <= FINISH;
              gate         <= 1'b0;
              arm          <= 1'b0;
              detector_run <= 1'b0;
              fail         <= 1'b1;
              fb_missing   <= 1'b1;
            end
          end

          FINISH: begin
            state       <= IDLE;
            done        <= 1'b1;
            divider_run <= 1'b1;
          end

          default: state <= IDLE;
        endcase
    end

endmodule

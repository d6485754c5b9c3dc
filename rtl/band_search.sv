// Four-step binary search of the oscillator band from code 8. Each trial code settles for
// 4 reference cycles, then a gate of M reference cycles crosses into the fb domain through one
// synchroniser, so the fb count inside it is exact to one and a count of M or more means fast.
// Void races (silent reference, late fb) run once more, and when every decision points the same
// way one more race at the end code checks that the target is within the loop's pull. A race
// that reads fast by at most one count is run once more too, because one or two missing
// reference edges inside a gate lengthen it by a count each and stay below the void threshold.
// So is one that reads two counts fast after a stretched reference level (three unchanged
// samples), which is how three missing edges can show in the gate of a slow band.
module band_search (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       long_race,
  input  logic       ref_silent,
  input  logic       ref_stretched,
  output logic [3:0] band,
  output logic       done,
  output logic       fail,
  output logic       fb_missing
);

  localparam int SETTLE_CYCLES = 4;
  // An fb side that answers the opening gate later than this started inside the gate, so its
  // count is short and the race is void.
  localparam int ANSWER_CYCLES = 12;

  typedef enum logic [2:0] {IDLE, SETTLE, GATE, WAIT, FINISH} state_t;

  state_t      state;
  logic [9:0]  cycles;
  logic [9:0]  watchdog;
  logic [9:0]  race_length;
  logic [1:0]  step;
  logic        end_race;
  logic        all_fast;
  logic        all_slow;
  logic        void_seen;
  logic        recheck;
  logic        answered;
  logic        late;
  logic        gate;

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
        race_void      <= ref_silent;
        race_stretched <= ref_stretched;
        race_done      <= 1'b0;
      end else if (gate_fb) begin
        if (count != 11'h7ff)
          count <= count + 11'd1;
        if (ref_silent)
          race_void <= 1'b1;
        if (ref_stretched)
          race_stretched <= 1'b1;
      end else if (gate_fb_last) begin
        race_done <= 1'b1;
      end
    end

  // ref side
  logic        done_sync;
  logic        fast;
  logic        marginal;
  logic        too_far;
  logic [10:0] end_limit;

  synchroniser done_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(race_done), .q(done_sync));

  // count and the race flags are held still from race_done until the next gate opens
  assign fast      = count >= 11'(race_length);
  assign marginal  = fast && count <= 11'(race_length) + (race_stretched ? 11'd2 : 11'd1);
  assign end_limit = 11'(race_length) + 11'(race_length >> 6);
  assign too_far   = (band == 4'd0) ? !fast : count >= end_limit;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= IDLE;
      cycles      <= '0;
      watchdog    <= '0;
      race_length <= 10'd128;
      step        <= 2'd3;
      band        <= 4'd8;
      end_race    <= 1'b0;
      all_fast    <= 1'b1;
      all_slow    <= 1'b1;
      void_seen   <= 1'b0;
      recheck     <= 1'b0;
      answered    <= 1'b0;
      late        <= 1'b0;
      gate        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      fb_missing  <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;
        gate  <= 1'b0;
      end else
        case (state)
          IDLE:
            if (start) begin
              state       <= SETTLE;
              cycles      <= '0;
              watchdog    <= '0;
              race_length <= long_race ? 10'd256 : 10'd128;
              step        <= 2'd3;
              band        <= 4'd8;
              end_race    <= 1'b0;
              all_fast    <= 1'b1;
              all_slow    <= 1'b1;
              void_seen   <= 1'b0;
              recheck     <= 1'b0;
              fail        <= 1'b0;
              fb_missing  <= 1'b0;
            end

          SETTLE, GATE, WAIT: begin
            cycles   <= cycles + 10'd1;
            watchdog <= watchdog + 10'd1;

            // open the gate only once the fb side has closed the last one
            if (state == SETTLE && cycles >= 10'(SETTLE_CYCLES - 1) && done_sync) begin
              state    <= GATE;
              cycles   <= '0;
              gate     <= 1'b1;
              answered <= 1'b0;
              late     <= 1'b0;
            end

            if (state != SETTLE && !done_sync && !answered) begin
              answered <= 1'b1;
              late     <= cycles >= 10'(ANSWER_CYCLES);
            end

            if (state == GATE && cycles == race_length - 10'd1) begin
              state <= WAIT;
              gate  <= 1'b0;
            end

            if (state == WAIT && answered && done_sync) begin
              state    <= SETTLE;
              cycles   <= '0;
              watchdog <= '0;
              if (race_void || late) begin
                void_seen <= 1'b1;
                if (void_seen) begin
                  state <= FINISH;
                  fail  <= 1'b1;
                end
              end else if (marginal && !recheck) begin
                void_seen <= 1'b0;
                recheck   <= 1'b1;
              end else begin
                void_seen <= 1'b0;
                recheck   <= 1'b0;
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
                  end else if ((all_fast && fast) || (all_slow && !fast))
                    end_race <= 1'b1;
                  else
                    state <= FINISH;
                end
              end
            end else if (watchdog == (race_length << 1) + 10'd15) begin
              state      <= FINISH;
              gate       <= 1'b0;
              fail       <= 1'b1;
              fb_missing <= 1'b1;
            end
          end

          FINISH: begin
            state <= IDLE;
            done  <= 1'b1;
          end

          default: state <= IDLE;
        endcase
    end

endmodule

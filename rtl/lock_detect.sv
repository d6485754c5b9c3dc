// Lock from the detector's wide flag, counted on the reference clock.
// 256 clean cycles in a row set lock, and wide in 4 of the last 16 cycles clears it.
// Everything is held clear while the pump is off or a reference loss is pending,
// so a search or a relock never shows a stale lock. quiet marks 4 synchronised cycles in a row
// without wide, which the sequencer waits for before it ends the fast-acquisition window.
// The synchronised wide also feeds the sequencer's lock watchdog.
module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic wide,
  input  logic hold,
  output logic wide_sync,
  output logic quiet,
  output logic lock
);

  localparam int CLEAN_RUN = 256;
  localparam int WINDOW = 16;
  localparam int WIDE_LIMIT = 4;

  localparam int QUIET_CYCLES = 4;

  logic [8:0]        clean_count;
  logic [WINDOW-1:0] history;
  logic [WINDOW-1:0] history_next;
  logic [4:0]        wide_count;

  synchroniser wide_synchroniser (.clk, .rst_n, .d(wide), .q(wide_sync));

  assign history_next = {history[WINDOW-2:0], wide_sync};
  assign quiet = history[QUIET_CYCLES-1:0] == '0;

  always_comb begin
    wide_count = '0;
    for (int i = 0; i < WINDOW; i++)
      wide_count += 5'(history_next[i]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean_count <= '0;
      history     <= '0;
      lock        <= 1'b0;
    end else if (hold) begin
      clean_count <= '0;
      history     <= '0;
      lock        <= 1'b0;
    end else begin
      history <= history_next;

      if (wide_sync)
        clean_count <= '0;
      else if (clean_count != 9'(CLEAN_RUN))
        clean_count <= clean_count + 9'd1;

      if (wide_count >= 5'(WIDE_LIMIT))
        lock <= 1'b0;
      else if (!wide_sync && clean_count == 9'(CLEAN_RUN - 1))
        lock <= 1'b1;
    end

endmodule

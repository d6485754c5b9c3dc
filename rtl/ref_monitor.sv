// Reference monitor in the fb domain. A ref/4 square wave is sampled through two fb flops, and
// a run of unchanged samples (4 while the loop runs, 64 while the pump is off for settling and
// search) sets ref_lost. A loss also sets a sticky flag that gates the pump and the lock output
// at once, and only a clear request from the sequencer drops it. ref_silent (4 unchanged samples)
// voids a race of the band search, and ref_stretched (3) marks one for a repeat near the target.
module ref_monitor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  input  logic running,
  input  logic clear_request,
  output logic ref_lost,
  output logic loss_flag,
  output logic ref_silent,
  output logic ref_stretched,
  output logic clear_ack
);

  localparam int RUN_LIMIT = 4;
  localparam int CALIBRATION_LIMIT = 64;

  logic [1:0] divider;
  logic       toggle_sync;
  logic       toggle_last;
  logic [6:0] silent_count;
  logic [6:0] silent_next;
  logic       running_sync;
  logic       request_sync;
  logic       lost_next;

  // ref/4 toggle
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) divider <= '0;
    else            divider <= divider + 2'd1;

  synchroniser toggle_synchroniser (.clk(fb), .rst_n(fb_rst_n), .d(divider[1]), .q(toggle_sync));
  synchroniser running_synchroniser (.clk(fb), .rst_n(fb_rst_n), .d(running), .q(running_sync));
  synchroniser request_synchroniser (.clk(fb), .rst_n(fb_rst_n), .d(clear_request), .q(request_sync));

  // silent samples
  always_comb begin
    if (toggle_sync != toggle_last)
      silent_next = '0;
    else if (silent_count != 7'(CALIBRATION_LIMIT))
      silent_next = silent_count + 7'd1;
    else
      silent_next = silent_count;
    lost_next = silent_next >= (running_sync ? 7'(RUN_LIMIT) : 7'(CALIBRATION_LIMIT));
  end

  assign ref_silent = silent_count >= 7'(RUN_LIMIT);
  assign ref_stretched = silent_count >= 7'(RUN_LIMIT - 1);

  // Set wins over clear, and the clear acts on the request's rising edge only, so a loss that
  // starts while the handshake is still up stays flagged until the sequencer has seen it.
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_last  <= 1'b0;
      silent_count <= '0;
      ref_lost     <= 1'b0;
      loss_flag    <= 1'b0;
      clear_ack    <= 1'b0;
    end else begin
      toggle_last  <= toggle_sync;
      silent_count <= silent_next;
      ref_lost     <= lost_next;
      clear_ack    <= request_sync;
      if (lost_next)
        loss_flag <= 1'b1;
      else if (request_sync && !clear_ack)
        loss_flag <= 1'b0;
    end

endmodule

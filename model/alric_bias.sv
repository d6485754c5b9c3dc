// Bias and start-up: the blocks run start_s after en rises
`timescale 1ns/1fs

module alric_bias (
  input  logic en,
  input  logic tail_fast,
  output logic ready,
  output real  vcal
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  int start_token = 0;
  int start_done;
  int errors = 0;

  initial begin
    ready = 1'b0;
    load_parameters();
    vcal = preset_v;
    loaded <= 1'b1;
  end

  always @(en, loaded)
    if (loaded) begin
      start_token++;
      if (en === 1'b1)
        start_done <= #(start_s * 1.0e9) start_token;
      else
        ready = 1'b0;
    end

  // The tail filter must be bypassed whenever the bias starts, or the tail stays low for tens of
  // us. A clock edge at time 0 can raise en before the logic's reset has acted, so that one is skipped.
  always @(posedge en)
    if (loaded && $realtime > 0.0 && en === 1'b1 && tail_fast !== 1'b1) begin
      errors++;
      $error("bias enabled with the tail filter's bypass open (tail_fast %b)", tail_fast);
    end

  always @(start_done)
    if (start_done == start_token && en === 1'b1)
      ready = 1'b1;
endmodule

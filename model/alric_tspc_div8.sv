// TSPC divide-by-8, every stage reset: fb rises div_prop_s after the 8th 640 MHz edge
`timescale 1ns/1fs

module alric_tspc_div8 (
  input  int   rises,
  input  real  rise_time,
  input  logic rst_n,
  input  logic fb_stuck,
  input  real  frequency_low,
  input  real  frequency_high,
  output logic fb
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  logic divided = 1'b0;
  int count = 0;
  int fb_token = 0;
  int fb_change;
  logic fb_level;
  realtime last_rise = -1.0;
  int errors = 0;

  initial begin
    load_parameters();
    loaded <= 1'b1;
  end

  always @(rst_n)
    if (rst_n !== 1'b1) begin
      fb_token++;
      count = 0;
      divided = 1'b0;
      last_rise = -1.0;
    end

  always @(rises)
    if (rst_n === 1'b1 && rises > 0) begin
      count = rises;
      if (count % 4 == 0) begin
        fb_token++;
        fb_level = count % 8 == 0;
        fb_change <= #((rise_time + div_prop_s - $realtime * 1.0e-9) * 1.0e9) fb_token;
      end
    end

  always @(fb_change)
    if (fb_change == fb_token && rst_n === 1'b1)
      divided = fb_level;

  // Divider period in range, from the second fb edge after a release
  always @(posedge divided) begin
    if (last_rise >= 0.0) begin
      real period;
      period = ($realtime - last_rise) * 1.0e-9;
      if (period < 32.0 / (1.02 * frequency_high) || period > 32.0 / (0.98 * frequency_low)) begin
        errors++;
        $error("fb period %0.4f ns outside %0.4f to %0.4f ns", period * 1.0e9,
               32.0e9 / (1.02 * frequency_high), 32.0e9 / (0.98 * frequency_low));
      end
    end
    last_rise = $realtime;
  end

  assign fb = divided & (fb_stuck !== 1'b1);
endmodule

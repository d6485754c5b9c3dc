// Bench model of the two-flop synchroniser: the first flop resolves to a random value when
// its input moved within a small window around the clock edge
`timescale 1ns/1fs

module synchroniser (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  localparam real WINDOW = 0.05;

  logic        meta = 1'b0;
  logic        sampled;
  realtime     changed = -1.0e9;
  realtime     edge_time;
  int unsigned state;
  int          base;

  // each instance draws from its own stream, seeded from +seed and its path
  task automatic seed_stream;
    string path;
    byte   character;
    path = $sformatf("%m");
    state = base;
    for (int i = 0; i < path.len(); i++) begin
      character = path[i];
      state = state * 33 + character;
    end
    if (state == 0)
      state = 1;
  endtask

  initial begin
    base = 1;
    void'($value$plusargs("seed=%d", base));
    seed_stream();
  end

  function automatic int unsigned next(input int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  always @(d) changed = $realtime;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= meta;

  // The first flop settles WINDOW after the edge, once it is known whether d moved just after it
  always @(posedge clk)
    if (rst_n) begin
      sampled = d;
      edge_time = $realtime;
      #(WINDOW);
      if (!rst_n)
        meta = 1'b0;
      else if (changed >= edge_time - WINDOW) begin
        state = next(state);
        meta = state[16];
      end else
        meta = sampled;
    end

  always @(negedge rst_n) meta = 1'b0;

endmodule

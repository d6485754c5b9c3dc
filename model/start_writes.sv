// Register writes that the cold-start and relock tops make during the bias settling after reset:
// the race mode (+race=phase, 128 or 256 for the counted race) and a held band (+override=0 to 15,
// none by default). Both are taken when the calibration starts, 56 reference cycles after reset.
// The race mode write keeps the fast-acquisition window on. Each write is read back, and a register that does
// not take it stops the run.
`timescale 1ns/1fs

module start_writes (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [7:0] reg_rdata,
  output logic       reg_we,
  output logic [2:0] reg_addr,
  output logic [7:0] reg_wdata
);
  localparam logic [2:0] OVERRIDE_ADDRESS = 3'd2;
  localparam logic [2:0] CONTROL_ADDRESS = 3'd3;

  string race = "phase";
  int override = -1;

  initial begin
    reg_we = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
  end

  // One write on a falling reference edge, read back on the next one
  task automatic write(input logic [2:0] address, input logic [7:0] data, input logic [7:0] expected);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    @(negedge ref_clk);
    if (reg_rdata !== expected)
      $fatal(1, "%m: register %0d reads %b after a write of %b", address, reg_rdata, data);
  endtask

  initial begin
    void'($value$plusargs("race=%s", race));
    void'($value$plusargs("override=%d", override));
    if (race != "phase" && race != "128" && race != "256")
      $fatal(1, "%m: +race must be phase, 128 or 256");
    if (override < -1 || override > 15)
      $fatal(1, "%m: +override must be a band code from 0 to 15");
    @(posedge rst_n);
    repeat (2) @(negedge ref_clk);
    if (race == "128")
      write(CONTROL_ADDRESS, 8'b0_1100, 8'b0_1100);
    else if (race == "256")
      write(CONTROL_ADDRESS, 8'b1_0100, 8'b1_0100);
    if (override >= 0)
      write(OVERRIDE_ADDRESS, 8'(8'h10 | override), 8'(8'h10 | override));
  end
endmodule

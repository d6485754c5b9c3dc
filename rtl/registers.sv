// Register block on the reference clock
module registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write_enable,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  output logic [5:0] icp,
  output logic [4:0] rsel,
  output logic       override_enable,
  output logic [3:0] override_band,
  output logic [1:0] race_mode,
  output logic       fast_acquisition,
  output logic       recalibrate,
  input  logic [3:0] band,
  input  logic       band_valid,
  input  logic       cal_busy,
  input  logic       cal_fail,
  input  logic       fb_missing,
  input  logic       watchdog_acted,
  input  logic       lock,
  input  logic       ref_lost
);

  localparam logic [2:0] ICP = 3'd0, RSEL = 3'd1, OVERRIDE = 3'd2, CONTROL = 3'd3, STATUS = 3'd4, BAND = 3'd5;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      icp              <= 6'd38;
      rsel             <= 5'd16;
      override_enable  <= 1'b0;
      override_band    <= 4'd8;
      race_mode        <= 2'd0;
      fast_acquisition <= 1'b1;
      recalibrate      <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (write_enable)
        case (address)
          ICP:      icp <= write_data[5:0];
          RSEL:     rsel <= write_data[4:0];
          OVERRIDE: {override_enable, override_band} <= write_data[4:0];
          CONTROL: begin
            race_mode        <= write_data[4:3];
            fast_acquisition <= write_data[2];
            recalibrate      <= write_data[0];
          end
          default: ;
        endcase
    end

  always_comb
    case (address)
      ICP:      read_data = {2'b0, icp};
      RSEL:     read_data = {3'b0, rsel};
      OVERRIDE: read_data = {3'b0, override_enable, override_band};
      CONTROL:  read_data = {3'b0, race_mode, fast_acquisition, 2'b0};
      STATUS:   read_data = {1'b0, watchdog_acted, ref_lost, lock, fb_missing, cal_fail, cal_busy, band_valid};
      BAND:     read_data = {4'b0, band};
      default:  read_data = 8'b0;
    endcase

endmodule

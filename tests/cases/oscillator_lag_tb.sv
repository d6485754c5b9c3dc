// Oscillator lag and drift of the model against their closed forms, and the divider's phase
// against a numerical integral of the published frequency
`timescale 1ns/1fs

module oscillator_lag_tb;
  logic ref_clk = 1'b0;
  logic en = 1'b0;
  logic [3:0] band = 4'd6;
  logic [5:0] icp = 6'd38;
  logic [4:0] rsel = 5'd16;
  logic preset = 1'b0;
  logic tail_fast = 1'b1;
  logic pump_en = 1'b0;
  logic div_rst_n = 1'b0;
  logic pfd_rst = 1'b1;
  logic fb;
  logic wide;

  alric_model dut (
    .ref_clk(ref_clk), .en(en), .band(band), .icp(icp), .rsel(rsel), .preset(preset), .tail_fast(tail_fast),
    .pump_en(pump_en), .div_rst_n(div_rst_n), .pfd_rst(pfd_rst), .arm(1'b0), .fb(fb), .wide(wide), .late()
  );

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  task automatic show(input string name);
    $display("%s %.9e %.9e %.9e", name, now_s(), dut.vco.rate_now(now_s()),
             dut.vco.table_frequency(band, dut.vctrl));
  endtask

  initial begin
    real first;
    real last;
    real phase;
    real t;
    int first_rises;

    // start: vctrl held, drift from the rise of ready
    dut.force_vctrl = 0.75;
    en = 1'b1;
    #(alric::start_s * 1.0e9 + 0.001);
    show("start");
    #100;
    show("start_100ns");

    // band change by +2 codes
    band = 4'd8;
    #0.001;
    show("band");
    #400;

    // vctrl step of +50 mV, held by force_vctrl
    show("before_step");
    dut.force_vctrl = 0.80;
    #0.001;
    show("step");
    #100;
    show("step_100ns");
    #900;
    show("step_1us");

    // divider phase over a drift and a lag
    band = 4'd6;
    dut.force_vctrl = 0.70;
    // no reference runs here, so the divider is released without the retime flop
    dut.retime = 1'b0;
    div_rst_n = 1'b1;
    #20;
    first = dut.div4.rise_time;
    first_rises = dut.div4.rises;
    #200;
    last = dut.div4.rise_time;
    phase = 0.0;
    t = first;
    while (t < last - 0.25e-12) begin
      phase += 0.5e-12 * dut.vco.rate_now(t + 0.25e-12);
      t += 0.5e-12;
    end
    $display("divider %0d %.9e %.9e %.6f", dut.div4.rises - first_rises, first, last, phase);
    $finish;
  end
endmodule

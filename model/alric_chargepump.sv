// Charge pump: net current into vctrl, scaled by the pump code
`timescale 1ns/1fs

module alric_chargepump (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic       pump_en,
  input  logic       ready,
  input  logic [5:0] icp,
  output real        current
);
  import alric::*;

  // Rises in the NBA region of time 0, once every process waits on its first event
  bit loaded = 1'b0;

  realtime both_since;
  logic both = 1'b0;
  int errors = 0;

  initial begin
    current = 0.0;
    load_parameters();
    loaded <= 1'b1;
  end

  // The compliance limits pump_low_v and pump_high_v are applied in the loop filter,
  // which alone knows when vctrl reaches them.
  always @(up, dn, hold, pump_en, ready, icp, loaded)
    if (loaded) begin
      real scale;
      scale = icp / NOMINAL_CODE;
      if (pump_en === 1'b1 && ready === 1'b1 && hold !== 1'b1)
        current = pump_leak_a + scale * ((up === 1'b1 ? pump_up_a : 0.0) - (dn === 1'b1 ? pump_dn_a : 0.0));
      else
        current = pump_leak_a;
    end

  // Never on both ways past the reset pulse
  always @(up, dn) begin
    if (up === 1'b1 && dn === 1'b1 && !both) begin
      both = 1'b1;
      both_since = $realtime;
    end else if (both && !(up === 1'b1 && dn === 1'b1)) begin
      both = 1'b0;
      if (($realtime - both_since) * 1.0e-9 > reset_pulse_s + 1.0e-12) begin
        errors++;
        $error("pump on both ways for %0.1f ps, reset pulse %0.1f ps",
               ($realtime - both_since) * 1.0e3, reset_pulse_s * 1.0e12);
      end
    end
  end
endmodule

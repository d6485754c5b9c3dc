// Phase error per reference cycle and the run of cycles under the limit, for the loop benches
`timescale 1ns/1fs

module phase_monitor #(
  parameter real LIMIT_S = 20.0e-12
) (
  input logic ref_clk,
  input logic fb
);
  real period_s = 12.5e-9;
  real fb_times[$];
  real times[$];
  real errors[$];
  real error_s = 0.0;
  real streak_start = -1.0;
  int cycles = 0;
  int trace = 0;

  always @(posedge fb) begin
    fb_times.push_back($realtime * 1.0e-9);
    if (fb_times.size() > 6)
      void'(fb_times.pop_front());
  end

  // The fb edge nearest the ref edge, within half a period; a missing one counts as a full period
  always @(posedge ref_clk) begin
    real t_ref;
    real nearest;
    t_ref = $realtime * 1.0e-9;
    #(0.5 * period_s * 1.0e9);
    nearest = -1.0;
    foreach (fb_times[i])
      if (fb_times[i] > t_ref - 0.5 * period_s && fb_times[i] <= t_ref + 0.5 * period_s)
        nearest = fb_times[i];
    error_s = nearest < 0.0 ? period_s : nearest - t_ref;
    cycles++;
    times.push_back(t_ref);
    errors.push_back(error_s);
    if (error_s < LIMIT_S && error_s > -LIMIT_S) begin
      if (streak_start < 0.0)
        streak_start = t_ref;
    end else
      streak_start = -1.0;
    if (trace != 0)
      $fwrite(trace, "%.6e,%.6e\n", t_ref, error_s);
  end

  task automatic restart;
    streak_start = -1.0;
    times.delete();
    errors.delete();
  endtask

  // Mean of the last count cycles
  function automatic real final_error(input int count);
    real sum;
    int first;
    sum = 0.0;
    first = errors.size() > count ? errors.size() - count : 0;
    for (int i = first; i < errors.size(); i++)
      sum += errors[i];
    return errors.size() > first ? sum / (errors.size() - first) : 0.0;
  endfunction

  // Peak-to-peak over the last span seconds, or a full period if the record is shorter
  function automatic real wander(input real span);
    real low;
    real high;
    int i;
    if (times.size() == 0 || times[times.size() - 1] - times[0] < span)
      return period_s;
    low = errors[errors.size() - 1];
    high = low;
    i = errors.size() - 1;
    while (i >= 0 && times[i] >= times[times.size() - 1] - span) begin
      if (errors[i] < low) low = errors[i];
      if (errors[i] > high) high = errors[i];
      i--;
    end
    return high - low;
  endfunction

  // Start of the last run of cycles within LIMIT_S of center, -1 if the last cycle is outside
  function automatic real settled_near(input real center);
    real since;
    int i;
    since = -1.0;
    i = errors.size() - 1;
    while (i >= 0 && errors[i] - center < LIMIT_S && center - errors[i] < LIMIT_S) begin
      since = times[i];
      i--;
    end
    return since;
  endfunction

  // Time for which the phase error has stayed under the limit, 0 if it is over it now
  function automatic real settled_for();
    return streak_start < 0.0 ? 0.0 : $realtime * 1.0e-9 - streak_start;
  endfunction
endmodule

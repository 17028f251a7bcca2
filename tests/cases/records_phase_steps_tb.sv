// model steps spent in ph1 and in ph2 in every chop period

module records_phase_steps_tb;
  timeunit 1ns;
  timeprecision 1ps;

  real vsig, vout;
  logic ph1, ph2;
  real dt, fchop, periods;
  integer per_period, period, step, high1, high2, unequal;
  integer least1, most1, least2, most2;

  chopamp_model model (.vsig(vsig), .vout(vout), .ph1(ph1), .ph2(ph2));

  initial begin
    if (!$value$plusargs("dt=%f", dt)) $fatal(1, "records_phase_steps_tb: +dt= is not given");
    if (!$value$plusargs("fchop=%f", fchop)) $fatal(1, "records_phase_steps_tb: +fchop= is not given");
    if (!$value$plusargs("periods=%f", periods)) $fatal(1, "records_phase_steps_tb: +periods= is not given");
    per_period = $rtoi(1.0 / (fchop * dt) + 0.5);
    vsig = 0;
    unequal = 0;
    least1 = per_period; most1 = 0; least2 = per_period; most2 = 0;

    // half a step late, so every model update of the period has been made
    #(dt / 2 * 1e9);
    for (period = 0; period < periods; period = period + 1) begin
      high1 = 0;
      high2 = 0;
      for (step = 0; step < per_period; step = step + 1) begin
        #(dt * 1e9);
        high1 = high1 + ph1;
        high2 = high2 + ph2;
      end
      if (high1 != high2) unequal = unequal + 1;
      if (high1 < least1) least1 = high1;
      if (high1 > most1) most1 = high1;
      if (high2 < least2) least2 = high2;
      if (high2 > most2) most2 = high2;
    end
    $display("steps_per_period = %0d", per_period);
    $display("unequal_periods = %0d", unequal);
    $display("ph1_steps = %0d to %0d", least1, most1);
    $display("ph2_steps = %0d to %0d", least2, most2);
    $finish;
  end
endmodule

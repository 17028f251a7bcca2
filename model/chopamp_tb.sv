// record of the model's output for a dc input from the bridge

module chopamp_tb;
  timeunit 1ns;
  timeprecision 1ps;

  real vsig, vout;
  logic ph1, ph2;
  real tstop, record_step;
  string record;
  integer file;

  chopamp_model model (.vsig(vsig), .vout(vout), .ph1(ph1), .ph2(ph2));

  initial begin
    if (!$value$plusargs("vin=%f", vsig)) $fatal(1, "chopamp_tb: +vin= is not given");
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "chopamp_tb: +tstop= is not given");
    if (!$value$plusargs("record_step=%f", record_step)) $fatal(1, "chopamp_tb: +record_step= is not given");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "chopamp_tb: +record= is not given");

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "chopamp_tb: cannot open %s", record);
    $fdisplay(file, "time vo vi");

    while ($realtime * 1e-9 < tstop) begin
      #(record_step * 1e9);
      $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, vout, vsig);
    end
    $fclose(file);
    $finish;
  end
endmodule

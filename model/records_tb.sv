// long records of the model for a dc input with one step, written from record_start

module records_tb;
  timeunit 1ns;
  timeprecision 1ps;

  real vsig, vout;
  logic ph1, ph2;
  real vin, vstep, tstep, tstop, record_start, record_step, dt;
  real t, remainder;
  string record;
  integer file;
  longint count;

  chopamp_model model (.vsig(vsig), .vout(vout), .ph1(ph1), .ph2(ph2));

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "records_tb: +%s= is not given", name);
    return value;
  endfunction

  initial begin
    vin          = required("vin");
    vstep        = required("vstep");
    tstep        = required("tstep");
    tstop        = required("tstop");
    record_start = required("record_start");
    record_step  = required("record_step");
    dt           = required("dt");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "records_tb: +record= is not given");

    if (record_step < dt || record_start < 0 || record_start > tstop)
      $fatal(1, "records_tb: the record must start within the run and step no faster than the model");
    remainder = record_step / dt - $floor(record_step / dt + 0.5);
    if (remainder > 1e-6 || remainder < -1e-6)
      $fatal(1, "records_tb: the record step must be a whole number of model steps");

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "records_tb: cannot open %s", record);
    $fdisplay(file, "time vo vi");

    vsig = vin;

    // sample half a model step late, so the model's update at that time has been made
    // whatever order the simulator runs the two processes in; the time printed is the update's
    #(dt / 2 * 1e9);
    count = 0;
    t = 0;
    while (t < tstop - record_step / 2) begin
      #(record_step * 1e9);
      count = count + 1;
      t = count * record_step;
      if (t >= tstep - record_step / 2) vsig = vin + vstep;
      if (t >= record_start - record_step / 2)
        $fdisplay(file, "%.9e %.9e %.9e", t, vout, vsig);
    end
    $fclose(file);
    $finish;
  end
endmodule

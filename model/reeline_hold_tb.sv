// Reeline step held 2 us
`timescale 1ps / 1ps

module reeline_hold_tb;

  localparam real PI = 3.14159265358979;
  localparam real LOW = -0.005;
  localparam real HIGH = 0.005;
  localparam integer EDGE_AT = 1000;
  localparam integer EDGE_STEPS = 30;
  localparam integer HELD_STEPS = 2000000;

  real in_v = 0.0;
  real out_v;
  reeline_model dut (.in_v(in_v), .out_v(out_v));

  integer stride, file;
  string record;

  initial begin
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "give the output file as +record=FILE");
    if (!$value$plusargs("stride=%d", stride))
      stride = 10;
    if (stride <= 0)
      $fatal(1, "+stride=%0d must be positive", stride);
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", record);
    $display("hold: corner %s, incident wave stepped from %.1f to %.1f mV at %0d ps and held %0d ps", dut.CORNER,
             LOW * 1e3, HIGH * 1e3, EDGE_AT, HELD_STEPS);
    $fdisplay(file, " %-16s %-16s %-16s", "time", "in_v", "out_v");

    // Hold the low level from before time 0, then step it with a raised cosine over 30 ps
    dut.restart_at(LOW);
    in_v = LOW;
    for (integer k = 0; k < EDGE_AT + HELD_STEPS; k = k + 1) begin
      if (k >= EDGE_AT)
        in_v = k < EDGE_AT + EDGE_STEPS
               ? LOW + (HIGH - LOW) * (0.5 - 0.5 * $cos(PI * (k - EDGE_AT) / EDGE_STEPS)) : HIGH;
      #1;
      if ((k + 1) % stride == 0)
        $fdisplay(file, " %-16.9e %-16.9e %-16.9e", (k + 1) * 1e-12, in_v, out_v);
    end
    $fclose(file);

    if (dut.bad_samples != 0)
      $fatal(1, "the model counted %0d samples that are not numbers", dut.bad_samples);
    $display("hold: wrote %0d steps into %s, one in %0d", EDGE_AT + HELD_STEPS, record, stride);
    $finish_and_return(0);
  end

endmodule

// Reeline group delay with its terminations changed
`timescale 1ps / 1ps

module reeline_delay_tb;

  real idle = 0.0;
  string record;
  integer file;
  real frequency, fitted, gate_bypassed, bypassed;

  // As fitted, with the gate termination's bypass made 1 uF, and with the drain termination's
  // coupling made 1 uF as well
  reeline_model #(.TIME_DOMAIN(0)) as_fitted (.in_v(idle), .out_v());
  reeline_model #(.TIME_DOMAIN(0), .GATE_BYPASS_C(1e-6)) large_gate_bypass (.in_v(idle), .out_v());
  reeline_model #(.TIME_DOMAIN(0), .GATE_BYPASS_C(1e-6), .DRAIN_TERM_C(1e-6))
    large_bypass (.in_v(idle), .out_v());

  initial begin
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "give the output file as +record=FILE");
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", record);

    // Wait for the three networks to be built
    #1;
    $display("delay: corner %s", as_fitted.CORNER);
    $fdisplay(file, "# Group delay of the Reeline model at corner %s, from reeline_delay_tb", as_fitted.CORNER);
    $fdisplay(file, "# frequency_hz as_fitted_ps gate_bypass_1uf_ps both_1uf_ps");

    // Sweep 0.1 to 4 GHz at 10 MHz steps
    for (integer point = 10; point <= 400; point = point + 1) begin
      frequency = point * 10e6;
      as_fitted.group_delay(frequency, frequency * 1e-4, fitted);
      large_gate_bypass.group_delay(frequency, frequency * 1e-4, gate_bypassed);
      large_bypass.group_delay(frequency, frequency * 1e-4, bypassed);
      $fdisplay(file, "%.6e %.4f %.4f %.4f", frequency, fitted * 1e12, gate_bypassed * 1e12, bypassed * 1e12);
    end
    $fclose(file);
    $display("delay: wrote 391 points from 0.1 to 4 GHz into %s", record);
    $finish_and_return(0);
  end

endmodule

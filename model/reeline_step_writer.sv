// Reeline step writer
`timescale 1ps / 1ps

module reeline_step_writer;

  real idle = 0.0;
  integer file;
  string name;
  reeline_model #(.TIME_DOMAIN(0)) model (.in_v(idle), .out_v());

  initial begin
    model.build;

    // Confirm that the package's own step is taken
    if ($test$plusargs("check")) begin
      if (!model.planned)
        $fatal(1, "the package's step does not match its network");
      $display("step: the package's step matches its network of %0d nodes", model.nodes);
      $finish(0);
    end

    // Write the step
    if (!$value$plusargs("step=%s", name))
      $fatal(1, "give the output as +step=FILE or ask for +check");
    file = $fopen(name, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", name);
    model.write_step(file);
    $fclose(file);
    $display("step: wrote the step of %0d nodes and %0d elements into %s", model.nodes, model.elements, name);
    $finish(0);
  end

endmodule

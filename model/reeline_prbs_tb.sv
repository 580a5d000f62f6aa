// Reeline PRBS record
`timescale 1ps / 1ps

module reeline_prbs_tb;

  localparam real PI = 3.14159265358979;
  localparam integer BIT_STEPS = 125;

  // Each edge is a raised cosine over 30 ps, about 18 ps from 10% to 90%
  localparam integer EDGE_STEPS = 30;

  real in_v = 0.0;
  real out_v;
  reeline_model dut (.in_v(in_v), .out_v(out_v));

  integer swing_mv, patterns, bits, order, tap, pattern, stride, file, state, mask, bit_value, ones;
  string record;
  real from_v, to_v, half, mean;

  // Step the x^order + x^tap + 1 sequence once
  task automatic next_bit;
    bit_value = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1;
    state = ((state << 1) | bit_value) & mask;
  endtask

  initial begin
    if (!$value$plusargs("swing_mv=%d", swing_mv) || swing_mv <= 0)
      $fatal(1, "give the input swing as +swing_mv=N, N > 0");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "give the output file as +record=FILE");
    if (!$value$plusargs("order=%d", order))
      order = 7;
    case (order)
      7: tap = 6;
      15: tap = 14;
      default: $fatal(1, "+order=%0d is not 7 (x^7 + x^6 + 1) or 15 (x^15 + x^14 + 1)", order);
    endcase
    mask = (1 << order) - 1;
    pattern = mask;
    if (!$value$plusargs("patterns=%d", patterns))
      patterns = 3;
    if (patterns <= 0)
      $fatal(1, "+patterns=%0d must be positive", patterns);
    if (!$value$plusargs("bits=%d", bits))
      bits = pattern * patterns;
    if (bits <= 0)
      $fatal(1, "+bits=%0d must be positive", bits);

    // A long record can keep every stride-th step only
    if (!$value$plusargs("stride=%d", stride))
      stride = 1;
    if (stride <= 0 || BIT_STEPS % stride != 0)
      $fatal(1, "+stride=%0d must divide the bit's %0d steps", stride, BIT_STEPS);
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", record);
    $display("prbs: corner %s, 2^%0d-1 at 8 Gb/s, %0d mVpp incident, %0d bits, every %0d ps recorded", dut.CORNER,
             order, swing_mv, bits, stride);
    $fdisplay(file, " %-16s %-16s %-16s", "time", "in_v", "out_v");

    // Find the pattern's mean from its ones and zeros
    half = 0.5e-3 * swing_mv;
    state = mask;
    ones = 0;
    for (integer bit_index = 0; bit_index < pattern; bit_index = bit_index + 1) begin
      next_bit;
      ones = ones + bit_value;
    end
    mean = half * (2.0 * ones - pattern) / pattern;

    // Hold the input at the mean from before time 0, so that no coupling is stepped
    dut.restart_at(mean);
    in_v = mean;
    from_v = mean;

    // Shape each bit's edge from the level before
    state = mask;
    for (integer bit_index = 0; bit_index < bits; bit_index = bit_index + 1) begin
      next_bit;
      to_v = bit_value ? half : -half;
      for (integer k = 0; k < BIT_STEPS; k = k + 1) begin
        in_v = k < EDGE_STEPS ? from_v + (to_v - from_v) * (0.5 - 0.5 * $cos(PI * k / EDGE_STEPS)) : to_v;
        #1;
        if ((k + 1) % stride == 0)
          $fdisplay(file, " %-16.9e %-16.9e %-16.9e", (bit_index * BIT_STEPS + k + 1) * 1e-12, in_v, out_v);
      end
      from_v = to_v;
    end
    $fclose(file);

    if (dut.bad_samples != 0)
      $fatal(1, "the model counted %0d samples that are not numbers", dut.bad_samples);
    $display("prbs: wrote %0d bits into %s, held at %.4f mV before them", bits, record, mean * 1e3);
    $finish_and_return(0);
  end

endmodule

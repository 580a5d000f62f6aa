// Reeline model testbench
`timescale 1ps / 1ps

module reeline_model_tb;

  localparam real STEP = 1e-12;
  localparam real PI = 3.14159265358979323846;
  localparam integer MAX_SAMPLES = 240000;
  localparam integer INPUT_WAVE = 0;
  localparam integer OUTPUT_WAVE = 1;

  // Ideal ladder: lossless coils, 1 pF a node for 50 ohm sections, cells of constant Gm and nothing else
  localparam real IDEAL_L = 2.5e-9;
  localparam real IDEAL_C = 1e-12;
  localparam real IDEAL_GM = 40e-3;
  localparam real IDEAL_BYPASS_C = 1e-6;
  localparam real IDEAL_FEED_R = 1e6;
  localparam real IDEAL_Z0 = 50.0;
  localparam real LOW_END_R = 33.0;

  // Cells of the ideal ladder: constant Gm and nothing else, lines added by the testbench
  `define REELINE_TB_IDEAL \
    .PORT_R(50.0), .PACKAGE_LINES(0), \
    .CELL1_GIN(0.0), .CELL1_CIN(0.0), .CELL1_RIN(0.0), .CELL1_GOUT(0.0), .CELL1_COUT(0.0), .CELL1_CGD(0.0), \
    .CELL2_GIN(0.0), .CELL2_CIN(0.0), .CELL2_RIN(0.0), .CELL2_GOUT(0.0), .CELL2_COUT(0.0), .CELL2_CGD(0.0), \
    .CELL3_GIN(0.0), .CELL3_CIN(0.0), .CELL3_RIN(0.0), .CELL3_GOUT(0.0), .CELL3_COUT(0.0), .CELL3_CGD(0.0), \
    .CELL4_GIN(0.0), .CELL4_CIN(0.0), .CELL4_RIN(0.0), .CELL4_GOUT(0.0), .CELL4_COUT(0.0), .CELL4_CGD(0.0), \
    .GM_ORDER(1), \
    .CELL1_GM_B0(IDEAL_GM), .CELL1_GM_B1(0.0), .CELL1_GM_B2(0.0), .CELL1_GM_B3(0.0), \
    .CELL1_GM_A1(0.0), .CELL1_GM_A2(0.0), .CELL1_GM_A3(0.0), \
    .CELL2_GM_B0(IDEAL_GM), .CELL2_GM_B1(0.0), .CELL2_GM_B2(0.0), .CELL2_GM_B3(0.0), \
    .CELL2_GM_A1(0.0), .CELL2_GM_A2(0.0), .CELL2_GM_A3(0.0), \
    .CELL3_GM_B0(IDEAL_GM), .CELL3_GM_B1(0.0), .CELL3_GM_B2(0.0), .CELL3_GM_B3(0.0), \
    .CELL3_GM_A1(0.0), .CELL3_GM_A2(0.0), .CELL3_GM_A3(0.0), \
    .CELL4_GM_B0(IDEAL_GM), .CELL4_GM_B1(0.0), .CELL4_GM_B2(0.0), .CELL4_GM_B3(0.0), \
    .CELL4_GM_A1(0.0), .CELL4_GM_A2(0.0), .CELL4_GM_A3(0.0), \
    .CELL1_ISAT(1.0), .CELL2_ISAT(1.0), .CELL3_ISAT(1.0), .CELL4_ISAT(1.0)

  // Ideal ladder's lines, one centre-tapped coil of two uncoupled halves at each cell
  // Nodes 11 to 13 are the gate line's joints, 14 its end and 15 the bypass, 16 the drain line's
  // end, 17 to 19 its joints and 20 the termination's bypass.
  `define REELINE_TB_LINES(ladder, end_r) \
    ladder.add_coupled_coil(1, 3, 11, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_coupled_coil(11, 4, 12, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_coupled_coil(12, 5, 13, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_coupled_coil(13, 6, 14, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_resistor(14, 15, end_r); \
    ladder.add_capacitor(15, 0, IDEAL_BYPASS_C); \
    ladder.add_resistor(15, 0, IDEAL_FEED_R); \
    ladder.add_coupled_coil(16, 7, 17, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_coupled_coil(17, 8, 18, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_coupled_coil(18, 9, 19, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_coupled_coil(19, 10, 2, IDEAL_L / 2, IDEAL_L / 2, 0.0, 0.0, 0.0); \
    ladder.add_resistor(20, 16, end_r); \
    ladder.add_capacitor(20, 0, IDEAL_BYPASS_C); \
    for (integer node = 3; node <= 10; node = node + 1) \
      ladder.add_capacitor(node, 0, IDEAL_C); \
    ladder.build;

  // Coupled coil of unequal halves from IN to OUT, its tap on a pad at g1
  localparam real COUPLED_L1 = 2e-9;
  localparam real COUPLED_L2 = 3e-9;
  localparam real COUPLED_K = 0.4;
  localparam real COUPLED_R1 = 1.0;
  localparam real COUPLED_R2 = 2.0;
  localparam real COUPLED_C = 1e-12;

  // Follower from IN, matched by 50 ohm, to a node behind 30 ohm to OUT: gain 0.9 with a pole at
  // 2 GHz and a zero at 10 GHz, behind 20 ohm and 1 nH
  localparam real FOLLOWER_G0 = 0.9;
  localparam real FOLLOWER_POLE = 2e9;
  localparam real FOLLOWER_ZERO = 10e9;
  localparam real FOLLOWER_R = 20.0;
  localparam real FOLLOWER_L = 1e-9;
  localparam real FOLLOWER_SERIES_R = 30.0;

  real in_v = 0.0;
  real out_v;
  real idle = 0.0;
  real coupled_in = 0.0;
  real coupled_out;
  real follower_in = 0.0;
  real follower_out;

  // Model at the package's values, the ideal ladder with matched and with 33 ohm ends, and the
  // coupled coil with no cells
  reeline_model dut (.in_v(in_v), .out_v(out_v));
  reeline_model #(`REELINE_TB_IDEAL, .TIME_DOMAIN(0)) matched (.in_v(idle), .out_v());
  reeline_model #(`REELINE_TB_IDEAL, .TIME_DOMAIN(0)) low_ends (.in_v(idle), .out_v());
  reeline_model #(`REELINE_TB_IDEAL, .CELL1_GM_B0(0.0), .CELL2_GM_B0(0.0), .CELL3_GM_B0(0.0), .CELL4_GM_B0(0.0))
    coupled (.in_v(coupled_in), .out_v(coupled_out));
  reeline_model #(`REELINE_TB_IDEAL, .CELL1_GM_B0(0.0), .CELL2_GM_B0(0.0), .CELL3_GM_B0(0.0), .CELL4_GM_B0(0.0))
    follower (.in_v(follower_in), .out_v(follower_out));

  `undef REELINE_TB_IDEAL

  integer passed = 0;
  integer failed = 0;
  real input_samples [0:MAX_SAMPLES-1];
  real output_samples [0:MAX_SAMPLES-1];

  // Count and print one check
  task automatic check(input reg condition, input string name, input string detail);
    if (condition) begin
      passed = passed + 1;
      $display("pass: %s (%s)", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL: %s (%s)", name, detail);
    end
    $fflush;
  endtask

  // Complex arithmetic on pairs of reals
  task automatic complex_multiply(input real a_re, input real a_im, input real b_re, input real b_im,
                                  output real c_re, output real c_im);
    c_re = a_re * b_re - a_im * b_im;
    c_im = a_re * b_im + a_im * b_re;
  endtask

  task automatic complex_divide(input real a_re, input real a_im, input real b_re, input real b_im,
                                output real c_re, output real c_im);
    real magnitude;
    magnitude = b_re * b_re + b_im * b_im;
    c_re = (a_re * b_re + a_im * b_im) / magnitude;
    c_im = (a_im * b_re - a_re * b_im) / magnitude;
  endtask

  function automatic real decibels(input real re, input real im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  function automatic real degrees(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // Wrap an angle in degrees into (-180, 180]
  function automatic real wrapped(input real angle);
    real result;
    result = angle;
    while (result > 180.0)
      result = result - 360.0;
    while (result <= -180.0)
      result = result + 360.0;
    return result;
  endfunction

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Single-bin DFT of samples over whole periods
  // The phasor is the amplitude and phase of A cos(w t + phase) with t = k STEP from sample 0. A
  // frequency whose period is not a whole number of samples is refused, because the bin then leaks.
  task automatic phasor(input integer wave, input real frequency, input integer first, input integer periods,
                        output real re, output real im, output reg ok);
    real per_period, omega, sample, angle;
    integer count;
    per_period = 1.0 / (frequency * STEP);
    count = $rtoi(per_period * periods + 0.5);
    re = 0.0;
    im = 0.0;
    ok = absolute(per_period - $rtoi(per_period + 0.5)) < 1e-6 && first >= 0 && first + count <= MAX_SAMPLES
         && count > 0;
    if (ok) begin
      omega = 2.0 * PI * frequency * STEP;
      for (integer k = first; k < first + count; k = k + 1) begin
        sample = wave == INPUT_WAVE ? input_samples[k] : output_samples[k];
        angle = omega * (k % $rtoi(per_period + 0.5));
        re = re + sample * $cos(angle);
        im = im - sample * $sin(angle);
      end
      re = 2.0 * re / count;
      im = 2.0 * im / count;
    end
  endtask

  // Play input_samples[0:count-1] into the model from rest and keep what comes out
  task automatic play(input integer count);
    dut.restart;
    for (integer k = 0; k < count; k = k + 1) begin
      in_v = input_samples[k];
      #1;
      output_samples[k] = out_v;
    end
    in_v = 0.0;
  endtask

  // Tone of a given amplitude, raised over ramp samples by a raised cosine
  task automatic fill_tone(input real frequency, input real amplitude, input integer ramp, input integer count);
    real envelope;
    for (integer k = 0; k < count; k = k + 1) begin
      envelope = k < ramp ? 0.5 - 0.5 * $cos(PI * k / ramp) : 1.0;
      input_samples[k] = amplitude * envelope * $sin(2.0 * PI * frequency * STEP * k);
    end
  endtask

  // S21 of the time-domain model from a small tone, by DFT of input and output
  task automatic tone_s21(input real frequency, output real re, output real im, output reg ok);
    real in_re, in_im, out_re, out_im;
    reg in_ok, out_ok;
    integer periods;
    periods = $rtoi(10e-9 * frequency + 0.5);
    fill_tone(frequency, 1e-4, 2000, 16000);
    play(16000);
    phasor(INPUT_WAVE, frequency, 6000, periods, in_re, in_im, in_ok);
    phasor(OUTPUT_WAVE, frequency, 6000, periods, out_re, out_im, out_ok);
    ok = in_ok && out_ok;
    complex_divide(out_re, out_im, in_re, in_im, re, im);
  endtask

  // Chain of ABCD matrices, built from the far end of a line towards its near end
  real chain_re [0:3];
  real chain_im [0:3];

  task automatic chain_start;
    chain_re[0] = 1.0; chain_im[0] = 0.0;
    chain_re[1] = 0.0; chain_im[1] = 0.0;
    chain_re[2] = 0.0; chain_im[2] = 0.0;
    chain_re[3] = 1.0; chain_im[3] = 0.0;
  endtask

  // Add w times one row of the chain to the other
  task automatic chain_add(input integer row, input integer from, input real w_re, input real w_im);
    real t_re, t_im;
    for (integer column = 0; column < 2; column = column + 1) begin
      complex_multiply(w_re, w_im, chain_re[2 * from + column], chain_im[2 * from + column], t_re, t_im);
      chain_re[2 * row + column] = chain_re[2 * row + column] + t_re;
      chain_im[2 * row + column] = chain_im[2 * row + column] + t_im;
    end
  endtask

  // Put a series impedance in front (A += Z C, B += Z D) or a shunt admittance (C += Y A, D += Y B)
  task automatic chain_series(input real z_re, input real z_im);
    chain_add(0, 1, z_re, z_im);
  endtask

  task automatic chain_shunt(input real y_re, input real y_im);
    chain_add(1, 0, y_re, y_im);
  endtask

  // Voltage and current at the near end for 1 V across a load of admittance y at the far end
  task automatic chain_apply(input real y_re, input real y_im,
                             output real v_re, output real v_im, output real i_re, output real i_im);
    real t_re, t_im;
    complex_multiply(chain_re[1], chain_im[1], y_re, y_im, t_re, t_im);
    v_re = chain_re[0] + t_re;
    v_im = chain_im[0] + t_im;
    complex_multiply(chain_re[3], chain_im[3], y_re, y_im, t_re, t_im);
    i_re = chain_re[2] + t_re;
    i_im = chain_im[2] + t_im;
  endtask

  // Hand ladder: S21 of the ideal ladder from ABCD chains, apart from the model's nodal solve
  // z_scale multiplies every section's impedance (L times it, C over it). With drain_swapped the
  // output is taken at the drain line's termination end and the termination sits at the output.
  task automatic hand_ladder(input real frequency, input real z_scale, input real gate_end_r,
                             input real drain_end_r, input reg drain_swapped,
                             output real s21_re, output real s21_im);
    real omega;
    real coil_l [0:4];
    real gate_re [1:4];
    real gate_im [1:4];
    real y_re, y_im, z_re, z_im, v_re, v_im, i_re, i_im, scale_re, scale_im;
    real left_y_re, left_y_im, right_y_re, right_y_im, out_y_re, out_y_im;
    real right_v_re, right_v_im, right_i_re, right_i_im, left_v_re, left_v_im, left_i_re, left_i_im;
    real node_y_re, node_y_im, t_re, t_im, d_re, d_im, o_re, o_im;
    omega = 2.0 * PI * frequency;
    coil_l[0] = z_scale * IDEAL_L / 2;
    coil_l[1] = z_scale * IDEAL_L;
    coil_l[2] = z_scale * IDEAL_L;
    coil_l[3] = z_scale * IDEAL_L;
    coil_l[4] = z_scale * IDEAL_L / 2;

    // Gate termination: its resistor, then the bypass beside the feed
    complex_divide(IDEAL_FEED_R, 0.0, 1.0, omega * IDEAL_BYPASS_C * IDEAL_FEED_R, z_re, z_im);
    complex_divide(1.0, 0.0, gate_end_r + z_re, z_im, y_re, y_im);

    // Walk the gate line from its termination to the input, noting each gate node
    chain_start;
    for (integer section = 4; section >= 0; section = section - 1) begin
      chain_series(0.0, omega * coil_l[section]);
      if (section >= 1) begin
        chain_apply(y_re, y_im, v_re, v_im, i_re, i_im);
        gate_re[section] = v_re;
        gate_im[section] = v_im;
        chain_shunt(0.0, omega * IDEAL_C / z_scale);
      end
    end

    // Scale to the source, 2 V behind the port resistance for a unit incident wave
    chain_apply(y_re, y_im, v_re, v_im, i_re, i_im);
    complex_divide(2.0, 0.0, v_re + 50.0 * i_re, v_im + 50.0 * i_im, scale_re, scale_im);
    for (integer stage = 1; stage <= 4; stage = stage + 1) begin
      complex_multiply(gate_re[stage], gate_im[stage], scale_re, scale_im, t_re, t_im);
      gate_re[stage] = t_re;
      gate_im[stage] = t_im;
    end

    // Drain line ends: the port and the termination with its bypass
    complex_divide(1.0, 0.0, drain_end_r, -1.0 / (omega * IDEAL_BYPASS_C), left_y_re, left_y_im);
    right_y_re = 1.0 / 50.0;
    right_y_im = 0.0;
    if (drain_swapped) begin
      t_re = left_y_re; left_y_re = right_y_re; right_y_re = t_re;
      t_im = left_y_im; left_y_im = right_y_im; right_y_im = t_im;
    end

    // Add each cell's drain current through the line on either side of its node
    s21_re = 0.0;
    s21_im = 0.0;
    for (integer stage = 1; stage <= 4; stage = stage + 1) begin
      chain_start;
      for (integer section = 4; section >= stage; section = section - 1) begin
        chain_series(0.0, omega * coil_l[section]);
        if (section > stage)
          chain_shunt(0.0, omega * IDEAL_C / z_scale);
      end
      chain_apply(right_y_re, right_y_im, right_v_re, right_v_im, right_i_re, right_i_im);

      chain_start;
      for (integer section = 0; section < stage; section = section + 1) begin
        chain_series(0.0, omega * coil_l[section]);
        if (section < stage - 1)
          chain_shunt(0.0, omega * IDEAL_C / z_scale);
      end
      chain_apply(left_y_re, left_y_im, left_v_re, left_v_im, left_i_re, left_i_im);

      complex_divide(right_i_re, right_i_im, right_v_re, right_v_im, node_y_re, node_y_im);
      complex_divide(left_i_re, left_i_im, left_v_re, left_v_im, t_re, t_im);
      node_y_re = node_y_re + t_re;
      node_y_im = node_y_im + t_im + omega * IDEAL_C / z_scale;

      // The cell sinks gm v_g from its drain node
      complex_divide(-IDEAL_GM * gate_re[stage], -IDEAL_GM * gate_im[stage], node_y_re, node_y_im, d_re, d_im);
      if (drain_swapped)
        complex_divide(d_re, d_im, left_v_re, left_v_im, o_re, o_im);
      else
        complex_divide(d_re, d_im, right_v_re, right_v_im, o_re, o_im);
      s21_re = s21_re + o_re;
      s21_im = s21_im + o_im;
    end
  endtask

  // Hand T equivalent of the coupled coil between 50 ohm ports: arms l1 + m and l2 + m, and -m
  // from their joint to the tap, whose pad goes to ground
  task automatic hand_coupled(input real frequency, input real m, output real s21_re, output real s21_im);
    real omega, arm_re, arm_im, load_re, load_im, shunt_im, sum_re, sum_im, product_re, product_im;
    real joint_re, joint_im, t_re, t_im;
    omega = 2.0 * PI * frequency;
    arm_re = COUPLED_R1;
    arm_im = omega * (COUPLED_L1 + m);
    load_re = COUPLED_R2 + 50.0;
    load_im = omega * (COUPLED_L2 + m);
    shunt_im = -omega * m - 1.0 / (omega * COUPLED_C);

    // Shunt beside the loaded arm, then the divider from the 2 V source
    complex_multiply(0.0, shunt_im, load_re, load_im, product_re, product_im);
    complex_divide(product_re, product_im, load_re, load_im + shunt_im, joint_re, joint_im);
    complex_divide(2.0 * joint_re, 2.0 * joint_im, 50.0 + arm_re + joint_re, arm_im + joint_im, t_re, t_im);
    complex_divide(50.0 * t_re, 50.0 * t_im, load_re, load_im, s21_re, s21_im);
  endtask

  // Change that the 33 ohm ends make to S21, from the hand ladder
  task automatic hand_change(input real frequency, input real z_scale, input reg drain_swapped,
                             output real change_db, output real change_deg);
    real low_re, low_im, match_re, match_im, ratio_re, ratio_im;
    hand_ladder(frequency, z_scale, LOW_END_R, LOW_END_R, drain_swapped, low_re, low_im);
    hand_ladder(frequency, z_scale, IDEAL_Z0, IDEAL_Z0, drain_swapped, match_re, match_im);
    complex_divide(low_re, low_im, match_re, match_im, ratio_re, ratio_im);
    change_db = decibels(ratio_re, ratio_im);
    change_deg = degrees(ratio_re, ratio_im);
  endtask

  real power_in [0:31];
  real power_out [0:31];

  // Output 1 dB compression from rising input steps, the small-signal gain from the first
  task automatic compression(input integer count, output real output_point, output reg ok);
    real small_signal, drop, previous_drop, fraction, input_point;
    small_signal = power_out[0] - power_in[0];
    ok = 0;
    output_point = 0.0;
    for (integer step = 1; step < count && !ok; step = step + 1) begin
      drop = small_signal - (power_out[step] - power_in[step]);
      if (drop >= 1.0) begin
        previous_drop = small_signal - (power_out[step - 1] - power_in[step - 1]);
        fraction = (1.0 - previous_drop) / (drop - previous_drop);
        input_point = power_in[step - 1] + fraction * (power_in[step] - power_in[step - 1]);
        output_point = input_point + small_signal - 1.0;
        ok = 1;
      end
    end
  endtask

  // Tests
  real model_change_db, model_change_deg, hand_change_db, hand_change_deg, slip_db, slip_deg;
  real tolerance_db, tolerance_deg;

  // A slipped hand ladder must land five tolerances or more from the model
  task automatic check_slip(input string name);
    check(absolute(slip_db - model_change_db) >= 5.0 * tolerance_db
          || absolute(wrapped(slip_deg - model_change_deg)) >= 5.0 * tolerance_deg, name,
          $sformatf("change %.4f dB %.3f deg, %.1f and %.1f times the tolerance off", slip_db, slip_deg,
                    absolute(slip_db - model_change_db) / tolerance_db,
                    absolute(wrapped(slip_deg - model_change_deg)) / tolerance_deg));
  endtask

  // Hand solve of the follower network: IN, matched by 50 ohm beside the follower that draws
  // nothing, sits at the incident wave, and OUT takes the follower's open-circuit voltage through
  // its impedance and 30 ohm into the 50 ohm port
  task automatic hand_follower(input real frequency, input real pole, input real zero, input real r, input real l,
                               output real s21_re, output real s21_im);
    real omega, gain_re, gain_im;
    omega = 2.0 * PI * frequency;
    complex_divide(FOLLOWER_G0, FOLLOWER_G0 * omega / (2.0 * PI * zero), 1.0, omega / (2.0 * PI * pole),
                   gain_re, gain_im);
    complex_divide(50.0 * gain_re, 50.0 * gain_im, 50.0 + FOLLOWER_SERIES_R + r, omega * l, s21_re, s21_im);
  endtask

  // A hand solve with one value off must land five tolerances or more from the model
  task automatic check_follower_slip(input string name, input real re, input real im, input real frequency,
                                     input real pole, input real zero, input real r, input real l);
    real hand_re, hand_im, ratio_re, ratio_im;
    hand_follower(frequency, pole, zero, r, l, hand_re, hand_im);
    complex_divide(re, im, hand_re, hand_im, ratio_re, ratio_im);
    check(absolute(decibels(ratio_re, ratio_im)) >= 5.0 * tolerance_db
          || absolute(degrees(ratio_re, ratio_im)) >= 5.0 * tolerance_deg, name,
          $sformatf("%.4f dB %.3f deg off", decibels(ratio_re, ratio_im), degrees(ratio_re, ratio_im)));
  endtask

  real re, im, previous_re, previous_im, s11_re, s11_im, s22_re, s22_im, fd_re, fd_im, out_re, out_im;
  real gain_db, error_db, error_deg;
  real match_re, match_im, low_re, low_im, ratio_re, ratio_im;
  real s21_model_db, gd_ripple_ps, op1db_model_dbm;
  real delays [0:400];
  real amplitude, previous, envelope, delay, mean, turned, turn, frequency, largest, mutual;
  real frequencies [0:1];
  reg ok, out_ok, stayed_zero, stayed_nan;
  integer levels, count, bad_before, stretches_before, file, points;
  integer level_dbm [0:24];
  string sweep_file, steps_file;

  initial begin
    $display("model testbench: corner %s, %0.1f C, step %0.3g s", dut.CORNER, dut.TEMPERATURE, dut.STEP);

    // Add the test networks' lines
    `REELINE_TB_LINES(matched, IDEAL_Z0)
    `REELINE_TB_LINES(low_ends, LOW_END_R)
    coupled.add_coupled_coil(1, 3, 2, COUPLED_L1, COUPLED_L2, COUPLED_K * $sqrt(COUPLED_L1 * COUPLED_L2),
                             COUPLED_R1, COUPLED_R2);
    coupled.add_capacitor(3, 0, COUPLED_C);
    for (integer node = 4; node <= 10; node = node + 1)
      coupled.add_resistor(node, 0, 50.0);
    coupled.build;
    follower.add_follower(1, 11, FOLLOWER_G0, FOLLOWER_G0 / (2.0 * PI * FOLLOWER_ZERO), 1.0 / (2.0 * PI * FOLLOWER_POLE),
                          FOLLOWER_R, FOLLOWER_L);
    follower.add_resistor(11, 2, FOLLOWER_SERIES_R);
    follower.add_resistor(1, 0, 50.0);
    for (integer node = 3; node <= 10; node = node + 1)
      follower.add_resistor(node, 0, 50.0);
    follower.build;
    follower.paused = 1;

    // 1. Single-bin DFT on synthetic tones with an offset and a third harmonic
    $display("== 1. single-bin DFT");
    for (integer k = 0; k < 20000; k = k + 1)
      input_samples[k] = 0.2 + 0.37 * $cos(2.0 * PI * 1e9 * STEP * k + 40.0 * PI / 180.0)
                         + 0.05 * $cos(6.0 * PI * 1e9 * STEP * k + 0.3);
    phasor(INPUT_WAVE, 1e9, 1234, 7, re, im, ok);
    check(ok && absolute($sqrt(re * re + im * im) - 0.37) < 1e-9 && absolute(degrees(re, im) - 40.0) < 1e-6,
          "1 GHz tone of 0.37 at 40 deg", $sformatf("%.9f at %.6f deg", $sqrt(re * re + im * im), degrees(re, im)));
    for (integer k = 0; k < 20000; k = k + 1)
      input_samples[k] = -0.1 + 1.5 * $cos(2.0 * PI * 4e9 * STEP * k - 120.0 * PI / 180.0)
                         + 0.2 * $cos(2.0 * PI * 8e9 * STEP * k);
    phasor(INPUT_WAVE, 4e9, 777, 9, re, im, ok);
    check(ok && absolute($sqrt(re * re + im * im) - 1.5) < 1e-9 && absolute(degrees(re, im) + 120.0) < 1e-6,
          "4 GHz tone of 1.5 at -120 deg", $sformatf("%.9f at %.6f deg", $sqrt(re * re + im * im), degrees(re, im)));
    phasor(INPUT_WAVE, 1.5e9, 0, 3, re, im, ok);
    check(!ok, "a period of 666.7 samples is refused", "no whole number of samples a period");

    // 2. Ideal ladder with matched ends against n gm Z0 / 2
    // The ladder's half sections at the ends hold its image impedance within (f/fc)^2 / 2 of Z0, and
    // the gate voltages and drain sums move by about as much. At 0.5 GHz, with fc = 6.37 GHz, that is
    // 0.3% a line, so 0.1 dB is allowed. The phase must be the inverting stage's 180 degrees less
    // four sections of sqrt(LC) each, within 0.5 degree.
    $display("== 2. matched ideal ladder against n gm Z0 / 2");
    frequency = 0.5e9;
    matched.s_parameters(frequency, re, im, s11_re, s11_im, s22_re, s22_im);
    gain_db = decibels(re, im);
    error_db = gain_db - 20.0 * $log10(4.0 * IDEAL_GM * IDEAL_Z0 / 2.0);
    error_deg = wrapped(degrees(re, im) - (180.0 - 360.0 * frequency * 4.0 * $sqrt(IDEAL_L * IDEAL_C)));
    check(absolute(error_db) <= 0.1, "gain of the matched ladder at 0.5 GHz",
          $sformatf("%.4f dB, %.4f dB from 4 gm Z0 / 2, tolerance 0.1 dB", gain_db, error_db));
    check(absolute(error_deg) <= 0.5, "phase of the matched ladder at 0.5 GHz",
          $sformatf("%.3f deg, %.3f deg from 180 - 4 sections, tolerance 0.5 deg", degrees(re, im), error_deg));
    check(decibels(s11_re, s11_im) < -30.0 && decibels(s22_re, s22_im) < -30.0, "matched ladder's ports",
          $sformatf("S11 %.1f dB, S22 %.1f dB, both under -30 dB", decibels(s11_re, s11_im), decibels(s22_re, s22_im)));

    // 3. The 33 ohm ends against the hand ladder
    // Both are exact solves of one lossless circuit, so only rounding parts them. 0.01 dB and
    // 0.1 degree hold them together and would still see a slip a hundred times smaller than the
    // ends' own effect.
    $display("== 3. 33 ohm ends against the hand ladder");
    tolerance_db = 0.01;
    tolerance_deg = 0.1;
    frequencies[0] = 1e9;
    frequencies[1] = 3e9;
    for (integer point = 0; point < 2; point = point + 1) begin
      frequency = frequencies[point];
      matched.s21(frequency, match_re, match_im);
      low_ends.s21(frequency, low_re, low_im);
      complex_divide(low_re, low_im, match_re, match_im, ratio_re, ratio_im);
      model_change_db = decibels(ratio_re, ratio_im);
      model_change_deg = degrees(ratio_re, ratio_im);
      hand_change(frequency, 1.0, 0, hand_change_db, hand_change_deg);
      check(absolute(model_change_db - hand_change_db) <= tolerance_db
            && absolute(wrapped(model_change_deg - hand_change_deg)) <= tolerance_deg,
            $sformatf("change from the 33 ohm ends at %.0f GHz", frequency / 1e9),
            $sformatf("model %.4f dB %.3f deg, hand ladder %.4f dB %.3f deg", model_change_db, model_change_deg,
                      hand_change_db, hand_change_deg));

      hand_ladder(frequency, 1.0, LOW_END_R, LOW_END_R, 0, re, im);
      complex_divide(low_re, low_im, re, im, ratio_re, ratio_im);
      check(absolute(decibels(ratio_re, ratio_im)) <= tolerance_db
            && absolute(degrees(ratio_re, ratio_im)) <= tolerance_deg,
            $sformatf("S21 with 33 ohm ends at %.0f GHz", frequency / 1e9),
            $sformatf("model %.4f dB %.3f deg, hand ladder %.4f dB %.3f deg", decibels(low_re, low_im),
                      degrees(low_re, low_im), decibels(re, im), degrees(re, im)));

      // The tolerance must catch a hand ladder of 100 ohm sections and one with the drain ends swapped
      hand_change(frequency, 2.0, 0, slip_db, slip_deg);
      check_slip($sformatf("Z0 doubled would be caught at %.0f GHz", frequency / 1e9));
      hand_change(frequency, 1.0, 1, slip_db, slip_deg);
      check_slip($sformatf("swapped drain ends would be caught at %.0f GHz", frequency / 1e9));
    end

    // 4. Coupled coil against its T equivalent
    // The tolerances of section 3 hold here too, and the hand solve with the coupling's sign turned
    // or with the mutual inductance doubled must land five tolerances or more away.
    $display("== 4. coupled coil against its T equivalent");
    mutual = COUPLED_K * $sqrt(COUPLED_L1 * COUPLED_L2);
    frequencies[0] = 2e9;
    frequencies[1] = 5e9;
    for (integer point = 0; point < 2; point = point + 1) begin
      frequency = frequencies[point];
      coupled.s21(frequency, re, im);
      hand_coupled(frequency, mutual, match_re, match_im);
      complex_divide(re, im, match_re, match_im, ratio_re, ratio_im);
      check(absolute(decibels(ratio_re, ratio_im)) <= tolerance_db && absolute(degrees(ratio_re, ratio_im)) <= tolerance_deg,
            $sformatf("coupled coil at %.0f GHz", frequency / 1e9),
            $sformatf("model %.4f dB %.3f deg, T equivalent %.4f dB %.3f deg", decibels(re, im), degrees(re, im),
                      decibels(match_re, match_im), degrees(match_re, match_im)));
      hand_coupled(frequency, -mutual, low_re, low_im);
      complex_divide(re, im, low_re, low_im, ratio_re, ratio_im);
      check(absolute(decibels(ratio_re, ratio_im)) >= 5.0 * tolerance_db
            || absolute(degrees(ratio_re, ratio_im)) >= 5.0 * tolerance_deg,
            $sformatf("the coupling's sign turned would be caught at %.0f GHz", frequency / 1e9),
            $sformatf("%.4f dB %.3f deg off", decibels(ratio_re, ratio_im), degrees(ratio_re, ratio_im)));
      hand_coupled(frequency, 2.0 * mutual, low_re, low_im);
      complex_divide(re, im, low_re, low_im, ratio_re, ratio_im);
      check(absolute(decibels(ratio_re, ratio_im)) >= 5.0 * tolerance_db
            || absolute(degrees(ratio_re, ratio_im)) >= 5.0 * tolerance_deg,
            $sformatf("the mutual inductance doubled would be caught at %.0f GHz", frequency / 1e9),
            $sformatf("%.4f dB %.3f deg off", decibels(ratio_re, ratio_im), degrees(ratio_re, ratio_im)));
    end

    // Step the coupled coil in time with a 2 GHz tone, the amplifier paused meanwhile
    frequency = 2e9;
    dut.paused = 1;
    fill_tone(frequency, 1e-3, 2000, 16000);
    coupled.restart;
    for (integer k = 0; k < 16000; k = k + 1) begin
      coupled_in = input_samples[k];
      #1;
      output_samples[k] = coupled_out;
    end
    coupled_in = 0.0;
    coupled.paused = 1;
    dut.paused = 0;
    phasor(INPUT_WAVE, frequency, 6000, 20, re, im, ok);
    phasor(OUTPUT_WAVE, frequency, 6000, 20, out_re, out_im, out_ok);
    complex_divide(out_re, out_im, re, im, ratio_re, ratio_im);
    coupled.s21(coupled.prewarped(frequency), fd_re, fd_im);
    error_db = decibels(ratio_re, ratio_im) - decibels(fd_re, fd_im);
    error_deg = wrapped(degrees(ratio_re, ratio_im) - degrees(fd_re, fd_im));
    check(ok && out_ok && absolute(error_db) <= 0.02 && absolute(error_deg) <= 0.5, "coupled coil stepped in time at 2 GHz",
          $sformatf("time domain %.5f dB %.4f deg, frequency domain %.5f dB %.4f deg",
                    decibels(ratio_re, ratio_im), degrees(ratio_re, ratio_im), decibels(fd_re, fd_im), degrees(fd_re, fd_im)));

    // 5. Follower against its hand solve
    // The tolerances of section 3 hold here too. A hand solve with the pole, the output resistance
    // or the output inductance doubled must land five tolerances or more away.
    $display("== 5. follower against its hand solve");
    frequencies[0] = 1e9;
    frequencies[1] = 3e9;
    for (integer point = 0; point < 2; point = point + 1) begin
      frequency = frequencies[point];
      follower.s21(frequency, re, im);
      hand_follower(frequency, FOLLOWER_POLE, FOLLOWER_ZERO, FOLLOWER_R, FOLLOWER_L, match_re, match_im);
      complex_divide(re, im, match_re, match_im, ratio_re, ratio_im);
      check(absolute(decibels(ratio_re, ratio_im)) <= tolerance_db && absolute(degrees(ratio_re, ratio_im)) <= tolerance_deg,
            $sformatf("follower at %.0f GHz", frequency / 1e9),
            $sformatf("model %.4f dB %.3f deg, hand solve %.4f dB %.3f deg", decibels(re, im), degrees(re, im),
                      decibels(match_re, match_im), degrees(match_re, match_im)));
      check_follower_slip($sformatf("the pole doubled would be caught at %.0f GHz", frequency / 1e9), re, im, frequency,
                          2.0 * FOLLOWER_POLE, FOLLOWER_ZERO, FOLLOWER_R, FOLLOWER_L);
      check_follower_slip($sformatf("the output resistance doubled would be caught at %.0f GHz", frequency / 1e9), re, im,
                          frequency, FOLLOWER_POLE, FOLLOWER_ZERO, 2.0 * FOLLOWER_R, FOLLOWER_L);
      check_follower_slip($sformatf("the output inductance doubled would be caught at %.0f GHz", frequency / 1e9), re,
                          im, frequency, FOLLOWER_POLE, FOLLOWER_ZERO, FOLLOWER_R, 2.0 * FOLLOWER_L);
    end

    // Hold a level: the follower's DC gain into the divider, at once and for good
    follower.s21(0.0, re, im);
    check(absolute(re - FOLLOWER_G0 * 50.0 / (50.0 + FOLLOWER_SERIES_R + FOLLOWER_R)) <= 1e-9 && absolute(im) <= 1e-12,
          "follower at DC", $sformatf("S21 %.6f, %.6f by hand", re,
                                      FOLLOWER_G0 * 50.0 / (50.0 + FOLLOWER_SERIES_R + FOLLOWER_R)));
    dut.paused = 1;
    follower.paused = 0;
    follower.restart_at(1e-3);
    follower_in = 1e-3;
    largest = 0.0;
    for (integer k = 0; k < 2000; k = k + 1) begin
      #1;
      largest = absolute(follower_out - 1e-3 * re) > largest ? absolute(follower_out - 1e-3 * re) : largest;
    end
    check(largest <= 1e-9, "follower holds 1 mV from the start",
          $sformatf("the output strays %.3g V from %.6g V over 2000 steps", largest, 1e-3 * re));

    // Step the follower in time with a 2 GHz tone
    frequency = 2e9;
    fill_tone(frequency, 1e-3, 2000, 16000);
    follower.restart;
    for (integer k = 0; k < 16000; k = k + 1) begin
      follower_in = input_samples[k];
      #1;
      output_samples[k] = follower_out;
    end
    follower_in = 0.0;
    follower.paused = 1;
    dut.paused = 0;
    phasor(INPUT_WAVE, frequency, 6000, 20, re, im, ok);
    phasor(OUTPUT_WAVE, frequency, 6000, 20, out_re, out_im, out_ok);
    complex_divide(out_re, out_im, re, im, ratio_re, ratio_im);
    follower.s21(follower.prewarped(frequency), fd_re, fd_im);
    error_db = decibels(ratio_re, ratio_im) - decibels(fd_re, fd_im);
    error_deg = wrapped(degrees(ratio_re, ratio_im) - degrees(fd_re, fd_im));
    check(ok && out_ok && absolute(error_db) <= 0.02 && absolute(error_deg) <= 0.5, "follower stepped in time at 2 GHz",
          $sformatf("time domain %.5f dB %.4f deg, frequency domain %.5f dB %.4f deg",
                    decibels(ratio_re, ratio_im), degrees(ratio_re, ratio_im), decibels(fd_re, fd_im), degrees(fd_re, fd_im)));

    // 6. Time domain against frequency domain, at the frequency that the trapezoidal step maps to
    $display("== 6. time domain against frequency domain");
    frequencies[0] = 1e9;
    frequencies[1] = 4e9;
    for (integer point = 0; point < 2; point = point + 1) begin
      frequency = frequencies[point];
      tone_s21(frequency, re, im, ok);
      dut.s21(dut.prewarped(frequency), fd_re, fd_im);
      error_db = decibels(re, im) - decibels(fd_re, fd_im);
      error_deg = wrapped(degrees(re, im) - degrees(fd_re, fd_im));
      check(ok && absolute(error_db) <= 0.02 && absolute(error_deg) <= 0.5,
            $sformatf("tone at %.0f GHz", frequency / 1e9),
            $sformatf("time domain %.5f dB %.4f deg, frequency domain %.5f dB %.4f deg, %.5f dB %.4f deg apart",
                      decibels(re, im), degrees(re, im), decibels(fd_re, fd_im), degrees(fd_re, fd_im),
                      error_db, error_deg));
      if (point == 0)
        s21_model_db = decibels(re, im);
    end

    // 7. A zero input stays exactly zero
    $display("== 7. zero input");
    for (integer k = 0; k < 5000; k = k + 1)
      input_samples[k] = 0.0;
    play(5000);
    stayed_zero = 1;
    for (integer k = 0; k < 5000; k = k + 1)
      if (output_samples[k] != 0.0 || output_samples[k] != output_samples[k])
        stayed_zero = 0;
    check(stayed_zero, "zero in, zero out", "5000 steps, every output exactly 0");

    // 8. NaN and infinity are reported, counted and not passed on as numbers
    $display("== 8. samples that are not numbers (two errors are expected below)");
    fill_tone(1e9, 1e-3, 200, 3000);
    for (integer k = 1000; k < 1005; k = k + 1)
      input_samples[k] = $bitstoreal(64'h7ff8_0000_0000_0000);
    input_samples[2000] = $bitstoreal(64'h7ff0_0000_0000_0000);
    bad_before = dut.bad_samples;
    stretches_before = dut.bad_stretches;
    play(3000);
    stayed_nan = 1;
    for (integer k = 1000; k < 1005; k = k + 1)
      if (output_samples[k] == output_samples[k])
        stayed_nan = 0;
    if (output_samples[2000] == output_samples[2000])
      stayed_nan = 0;
    check(dut.bad_samples - bad_before == 6 && dut.bad_stretches - stretches_before == 2,
          "bad samples counted", $sformatf("%0d samples in %0d stretches, 6 in 2 expected",
                                           dut.bad_samples - bad_before, dut.bad_stretches - stretches_before));
    check(stayed_nan, "output is NaN while the input is not a number", "samples 1000 to 1004 and 2000");
    check(output_samples[1005] == output_samples[1005] && output_samples[2999] == output_samples[2999]
          && output_samples[999] == output_samples[999], "output is a number again afterwards",
          $sformatf("%g at sample 1005, %g at 2999", output_samples[1005], output_samples[2999]));

    // 9. A level held from the start gives its DC output at once and keeps it
    $display("== 9. level held from the start");
    dut.s21(0.0, re, im);
    dut.restart_at(1e-4);
    in_v = 1e-4;
    largest = 0.0;
    for (integer k = 0; k < 3000; k = k + 1) begin
      #1;
      largest = absolute(out_v - 1e-4 * re) > largest ? absolute(out_v - 1e-4 * re) : largest;
    end
    in_v = 0.0;
    check(largest <= 1e-5 * absolute(1e-4 * re) && re != 0.0, "0.1 mV held from the start",
          $sformatf("DC output %.6g V, the output strays %.3g V from it over 3000 steps", 1e-4 * re, largest));
    dut.restart;
    largest = 0.0;
    in_v = 1e-4;
    for (integer k = 0; k < 3000; k = k + 1) begin
      #1;
      largest = absolute(out_v - 1e-4 * re) > largest ? absolute(out_v - 1e-4 * re) : largest;
    end
    in_v = 0.0;
    check(largest > 1e-2 * absolute(1e-4 * re), "0.1 mV stepped from rest strays",
          $sformatf("the output strays %.3g V from its DC level", largest));

    // 10. The corner's figures
    $display("== 10. figures of corner %s", dut.CORNER);

    // Group delay over 0.1 to 4 GHz at 10 MHz steps, each step's delay from the turn of S21 across it,
    // and their mean from the whole turn
    points = 391;
    turned = 0.0;
    largest = 0.0;
    dut.s21(0.1e9, previous_re, previous_im);
    for (integer point = 1; point < points; point = point + 1) begin
      dut.s21(0.1e9 + point * 10e6, re, im);
      turn = $atan2(im * previous_re - re * previous_im, re * previous_re + im * previous_im);
      turned = turned + turn;
      delays[point] = -turn / (2.0 * PI * 10e6);
      previous_re = re;
      previous_im = im;
    end
    mean = -turned / (2.0 * PI * (points - 1) * 10e6);
    for (integer point = 1; point < points; point = point + 1)
      largest = absolute(delays[point] - mean) > largest ? absolute(delays[point] - mean) : largest;
    gd_ripple_ps = largest * 1e12;
    $display("group delay %.2f ps on average over 0.1 to 4 GHz", mean * 1e12);

    // Output 1 dB compression at 1 GHz, stepping the available input power by 2 dB from -36 to +12 dBm
    // The steps reach well past the compression bench's at both ends, so that the soft-limit fit can
    // slide the model's curve either way. Each level is reached by a 1 ns raised cosine from the one
    // before, held 3 ns and measured over 5 ns.
    levels = 25;
    for (integer level = 0; level < levels; level = level + 1)
      level_dbm[level] = -36 + 2 * level;
    previous = 0.0;
    for (integer level = 0; level < levels; level = level + 1) begin
      // The incident wave of P available dBm into 50 ohm has a peak of sqrt(0.1 10^(P/10)) V
      amplitude = $sqrt(0.1 * $pow(10.0, level_dbm[level] / 10.0));
      for (integer k = 0; k < 9000; k = k + 1) begin
        envelope = k < 1000 ? previous + (amplitude - previous) * (0.5 - 0.5 * $cos(PI * k / 1000.0)) : amplitude;
        input_samples[level * 9000 + k] = envelope * $sin(2.0 * PI * 1e9 * STEP * (level * 9000 + k));
      end
      previous = amplitude;
    end
    play(levels * 9000);
    for (integer level = 0; level < levels; level = level + 1) begin
      phasor(INPUT_WAVE, 1e9, level * 9000 + 4000, 5, re, im, ok);
      phasor(OUTPUT_WAVE, 1e9, level * 9000 + 4000, 5, out_re, out_im, out_ok);
      if (!ok || !out_ok)
        $fatal(1, "compression step %0d has no whole periods to measure", level);
      power_in[level] = 10.0 * $log10((re * re + im * im) / (2.0 * 50.0) / 1e-3);
      power_out[level] = 10.0 * $log10((out_re * out_re + out_im * out_im) / (2.0 * 50.0) / 1e-3);
      $display("step %0d in %.2f dBm out %.2f dBm gain %.3f dB", level, power_in[level], power_out[level],
               power_out[level] - power_in[level]);
    end
    compression(levels, op1db_model_dbm, ok);
    check(ok, "gain falls 1 dB within the steps", $sformatf("last step %.2f dB below the first",
          (power_out[0] - power_in[0]) - (power_out[levels - 1] - power_in[levels - 1])));

    $display("s21_model_db = %.3f", s21_model_db);
    $display("gd_ripple_ps = %.3f", gd_ripple_ps);
    if (ok)
      $display("op1db_model_dbm = %.3f", op1db_model_dbm);

    // Write the response and the compression steps when asked
    if ($value$plusargs("sweep=%s", sweep_file)) begin
      file = $fopen(sweep_file, "w");
      if (file == 0)
        $fatal(1, "cannot write %s", sweep_file);
      $fdisplay(file, "# S21 of the Reeline model at corner %s, from reeline_model_tb with +sweep", dut.CORNER);
      $fdisplay(file, "# frequency_hz s21_db s21_deg group_delay_ps");
      count = $rtoi($ceil(100.0 * $log10(20e9 / 10e6)));
      for (integer point = 0; point <= count; point = point + 1) begin
        frequency = 10e6 * $pow(20e9 / 10e6, 1.0 * point / count);
        dut.s21(frequency, re, im);
        dut.group_delay(frequency, frequency * 1e-4, delay);
        $fdisplay(file, "%.6e %.6f %.4f %.4f", frequency, decibels(re, im), degrees(re, im), delay * 1e12);
      end
      $fclose(file);
      $display("wrote %0d points from 10 MHz to 20 GHz into %s", count + 1, sweep_file);
    end
    if ($value$plusargs("gain_steps=%s", steps_file)) begin
      file = $fopen(steps_file, "w");
      if (file == 0)
        $fatal(1, "cannot write %s", steps_file);
      $fdisplay(file, "# 1 GHz compression steps of the Reeline model at corner %s, from reeline_model_tb with +gain_steps",
                dut.CORNER);
      $fdisplay(file, "# input_dbm output_dbm");
      for (integer level = 0; level < levels; level = level + 1)
        $fdisplay(file, "%.4f %.4f", power_in[level], power_out[level]);
      $fclose(file);
      $display("wrote %0d compression steps into %s", levels, steps_file);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed > 0 ? 1 : 0);
  end

endmodule

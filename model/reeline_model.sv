// Reeline real-number model
`timescale 1ps / 1ps

module reeline_model #(
  parameter CORNER = reeline_params::CORNER,
  parameter real TEMPERATURE = reeline_params::TEMPERATURE,
  parameter real PORT_R = reeline_params::PORT_R,

  parameter real GATE_L0 = reeline_params::GATE_L0,
  parameter real GATE_L1 = reeline_params::GATE_L1,
  parameter real GATE_L2 = reeline_params::GATE_L2,
  parameter real GATE_L3 = reeline_params::GATE_L3,
  parameter real GATE_L4 = reeline_params::GATE_L4,
  parameter real GATE_R0 = reeline_params::GATE_R0,
  parameter real GATE_R1 = reeline_params::GATE_R1,
  parameter real GATE_R2 = reeline_params::GATE_R2,
  parameter real GATE_R3 = reeline_params::GATE_R3,
  parameter real GATE_R4 = reeline_params::GATE_R4,

  parameter real DRAIN_L0 = reeline_params::DRAIN_L0,
  parameter real DRAIN_L1 = reeline_params::DRAIN_L1,
  parameter real DRAIN_L2 = reeline_params::DRAIN_L2,
  parameter real DRAIN_L3 = reeline_params::DRAIN_L3,
  parameter real DRAIN_L4 = reeline_params::DRAIN_L4,
  parameter real DRAIN_R0 = reeline_params::DRAIN_R0,
  parameter real DRAIN_R1 = reeline_params::DRAIN_R1,
  parameter real DRAIN_R2 = reeline_params::DRAIN_R2,
  parameter real DRAIN_R3 = reeline_params::DRAIN_R3,
  parameter real DRAIN_R4 = reeline_params::DRAIN_R4,

  parameter real GATE_PAD_C1 = reeline_params::GATE_PAD_C1,
  parameter real GATE_PAD_C2 = reeline_params::GATE_PAD_C2,
  parameter real GATE_PAD_C3 = reeline_params::GATE_PAD_C3,
  parameter real GATE_PAD_C4 = reeline_params::GATE_PAD_C4,
  parameter real DRAIN_PAD_C1 = reeline_params::DRAIN_PAD_C1,
  parameter real DRAIN_PAD_C2 = reeline_params::DRAIN_PAD_C2,
  parameter real DRAIN_PAD_C3 = reeline_params::DRAIN_PAD_C3,
  parameter real DRAIN_PAD_C4 = reeline_params::DRAIN_PAD_C4,

  parameter real GATE_TERM_R = reeline_params::GATE_TERM_R,
  parameter real GATE_BYPASS_C = reeline_params::GATE_BYPASS_C,
  parameter real GATE_FEED_R = reeline_params::GATE_FEED_R,
  parameter real DRAIN_TERM_R = reeline_params::DRAIN_TERM_R,
  parameter real DRAIN_TERM_C = reeline_params::DRAIN_TERM_C,

  parameter real CELL1_GIN = reeline_params::CELL1_GIN,
  parameter real CELL1_CIN = reeline_params::CELL1_CIN,
  parameter real CELL1_RIN = reeline_params::CELL1_RIN,
  parameter real CELL1_GOUT = reeline_params::CELL1_GOUT,
  parameter real CELL1_COUT = reeline_params::CELL1_COUT,
  parameter real CELL1_CGD = reeline_params::CELL1_CGD,
  parameter real CELL2_GIN = reeline_params::CELL2_GIN,
  parameter real CELL2_CIN = reeline_params::CELL2_CIN,
  parameter real CELL2_RIN = reeline_params::CELL2_RIN,
  parameter real CELL2_GOUT = reeline_params::CELL2_GOUT,
  parameter real CELL2_COUT = reeline_params::CELL2_COUT,
  parameter real CELL2_CGD = reeline_params::CELL2_CGD,
  parameter real CELL3_GIN = reeline_params::CELL3_GIN,
  parameter real CELL3_CIN = reeline_params::CELL3_CIN,
  parameter real CELL3_RIN = reeline_params::CELL3_RIN,
  parameter real CELL3_GOUT = reeline_params::CELL3_GOUT,
  parameter real CELL3_COUT = reeline_params::CELL3_COUT,
  parameter real CELL3_CGD = reeline_params::CELL3_CGD,
  parameter real CELL4_GIN = reeline_params::CELL4_GIN,
  parameter real CELL4_CIN = reeline_params::CELL4_CIN,
  parameter real CELL4_RIN = reeline_params::CELL4_RIN,
  parameter real CELL4_GOUT = reeline_params::CELL4_GOUT,
  parameter real CELL4_COUT = reeline_params::CELL4_COUT,
  parameter real CELL4_CGD = reeline_params::CELL4_CGD,

  parameter real GM_OMEGA = reeline_params::GM_OMEGA,
  parameter int GM_ORDER = reeline_params::GM_ORDER,
  parameter real CELL1_GM_B0 = reeline_params::CELL1_GM_B0,
  parameter real CELL1_GM_B1 = reeline_params::CELL1_GM_B1,
  parameter real CELL1_GM_B2 = reeline_params::CELL1_GM_B2,
  parameter real CELL1_GM_B3 = reeline_params::CELL1_GM_B3,
  parameter real CELL1_GM_A1 = reeline_params::CELL1_GM_A1,
  parameter real CELL1_GM_A2 = reeline_params::CELL1_GM_A2,
  parameter real CELL1_GM_A3 = reeline_params::CELL1_GM_A3,
  parameter real CELL2_GM_B0 = reeline_params::CELL2_GM_B0,
  parameter real CELL2_GM_B1 = reeline_params::CELL2_GM_B1,
  parameter real CELL2_GM_B2 = reeline_params::CELL2_GM_B2,
  parameter real CELL2_GM_B3 = reeline_params::CELL2_GM_B3,
  parameter real CELL2_GM_A1 = reeline_params::CELL2_GM_A1,
  parameter real CELL2_GM_A2 = reeline_params::CELL2_GM_A2,
  parameter real CELL2_GM_A3 = reeline_params::CELL2_GM_A3,
  parameter real CELL3_GM_B0 = reeline_params::CELL3_GM_B0,
  parameter real CELL3_GM_B1 = reeline_params::CELL3_GM_B1,
  parameter real CELL3_GM_B2 = reeline_params::CELL3_GM_B2,
  parameter real CELL3_GM_B3 = reeline_params::CELL3_GM_B3,
  parameter real CELL3_GM_A1 = reeline_params::CELL3_GM_A1,
  parameter real CELL3_GM_A2 = reeline_params::CELL3_GM_A2,
  parameter real CELL3_GM_A3 = reeline_params::CELL3_GM_A3,
  parameter real CELL4_GM_B0 = reeline_params::CELL4_GM_B0,
  parameter real CELL4_GM_B1 = reeline_params::CELL4_GM_B1,
  parameter real CELL4_GM_B2 = reeline_params::CELL4_GM_B2,
  parameter real CELL4_GM_B3 = reeline_params::CELL4_GM_B3,
  parameter real CELL4_GM_A1 = reeline_params::CELL4_GM_A1,
  parameter real CELL4_GM_A2 = reeline_params::CELL4_GM_A2,
  parameter real CELL4_GM_A3 = reeline_params::CELL4_GM_A3,

  parameter real CELL1_ISAT = reeline_params::CELL1_ISAT,
  parameter real CELL2_ISAT = reeline_params::CELL2_ISAT,
  parameter real CELL3_ISAT = reeline_params::CELL3_ISAT,
  parameter real CELL4_ISAT = reeline_params::CELL4_ISAT,

  // An instance that serves only frequency-domain solves can leave its time loop off
  parameter int TIME_DOMAIN = 1
) (
  input real in_v,
  output real out_v
);

  // One step is one unit of the timescale, 1 ps
  localparam real STEP = 1e-12;
  localparam real PI = 3.14159265358979323846;

  // Nodes, ordered so that the nodal matrix is a band of two either side of its diagonal. Ground
  // has a slot of its own that stays at 0 V and is left out of every solve.
  localparam integer BACK_END = 0;
  localparam integer IN = 1;
  localparam integer DRAIN_END = 2;
  localparam integer G1 = 3;
  localparam integer D1 = 4;
  localparam integer G2 = 5;
  localparam integer D2 = 6;
  localparam integer G3 = 7;
  localparam integer D3 = 8;
  localparam integer G4 = 9;
  localparam integer D4 = 10;
  localparam integer GATE_END = 11;
  localparam integer OUT = 12;
  localparam integer VGB_BYPASS = 13;
  localparam integer NODES = 14;
  localparam integer GROUND = 14;
  localparam integer BAND = 2;

  // Elements, coils by number from 0 and the rest by cell from 1
  localparam integer GATE_COIL = 0;
  localparam integer DRAIN_COIL = 5;
  localparam integer GATE_PAD = 9;
  localparam integer DRAIN_PAD = 13;
  localparam integer CELL_INPUT_RC = 17;
  localparam integer CELL_OUTPUT_C = 21;
  localparam integer CELL_BRIDGE = 25;
  localparam integer GATE_BYPASS = 30;
  localparam integer DRAIN_BYPASS = 31;
  localparam integer CELL_GM = 31;
  localparam integer CELL_INPUT_G = 35;
  localparam integer CELL_OUTPUT_G = 39;
  localparam integer SOURCE_PORT = 44;
  localparam integer LOAD_PORT = 45;
  localparam integer GATE_TERM = 46;
  localparam integer GATE_FEED = 47;
  localparam integer DRAIN_TERM = 48;
  localparam integer ELEMENTS = 49;
  localparam integer MAX_ORDER = 3;

  // An element carries a current from pos to neg of Y(x) times the voltage from control_pos to
  // control_neg, with Y(x) = (b0 + b1 x + ...) / (a0 + a1 x + ...) and x = s / scale. A branch is
  // its own control.
  reg described [0:ELEMENTS-1];
  integer pos [0:ELEMENTS-1];
  integer neg [0:ELEMENTS-1];
  integer control_pos [0:ELEMENTS-1];
  integer control_neg [0:ELEMENTS-1];
  integer order [0:ELEMENTS-1];
  real scale [0:ELEMENTS-1];
  real num [0:ELEMENTS-1][0:MAX_ORDER];
  real den [0:ELEMENTS-1][0:MAX_ORDER];

  // Trapezoidal form of each element, normalised to den_z[0] = 1
  real num_z [0:ELEMENTS-1][0:MAX_ORDER];
  real den_z [0:ELEMENTS-1][0:MAX_ORDER];

  // Step of a branch: i = g v + h now, and h = k v - a h for the next step
  real g [0:ELEMENTS-1];
  real k [0:ELEMENTS-1];
  real a [0:ELEMENTS-1];
  real h [0:ELEMENTS-1];

  // Step of a cell's Gm, a direct form II transposed filter, and its limit taken one step late
  real isat [1:4];
  real gm_state [1:4][0:MAX_ORDER];
  real gm_current [1:4];
  real residual [1:4];

  // Banded LU factors of the step matrix, upper rows scaled by their pivots
  real lu [0:NODES][0:NODES];
  real lower1 [0:NODES-1];
  real lower2 [0:NODES-1];
  real upper1 [0:NODES-1];
  real upper2 [0:NODES-1];
  real inverse_pivot [0:NODES-1];
  real rhs [0:NODES];
  real v [0:NODES];

  // Complex nodal matrix with a right-hand side for each driven port
  real y_re [0:NODES][0:NODES];
  real y_im [0:NODES][0:NODES];
  real x_re [0:NODES][0:1];
  real x_im [0:NODES][0:1];

  // Status a testbench can read
  integer steps = 0;
  integer bad_samples = 0;
  integer bad_stretches = 0;
  reg in_bad_stretch = 0;
  reg built = 0;
  real not_a_number;

  // Build the network and, for the time domain, run one step per picosecond
  initial begin
    not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
    build;
    if (TIME_DOMAIN != 0) begin
      out_v = 0.0;
      forever begin
        // Wait out the zero-delay updates of this time, so that the step sees the testbench's sample
        #0;
        advance;
        #1;
      end
    end
  end

  // Add element e
  task automatic add_element(input integer e, input integer p, input integer n, input integer cp,
                             input integer cn, input real x_scale,
                             input real b0, input real b1, input real b2, input real b3,
                             input real a0, input real a1, input real a2, input real a3);
    if (described[e] === 1'b1)
      $fatal(1, "reeline_model: element %0d is described twice", e);
    described[e] = 1;
    pos[e] = p;
    neg[e] = n;
    control_pos[e] = cp;
    control_neg[e] = cn;
    scale[e] = x_scale;
    num[e][0] = b0;
    num[e][1] = b1;
    num[e][2] = b2;
    num[e][3] = b3;
    den[e][0] = a0;
    den[e][1] = a1;
    den[e][2] = a2;
    den[e][3] = a3;

    // Keep the order down to the highest term in use, so that no unused pole sits at z = -1
    order[e] = 0;
    for (integer j = 1; j <= MAX_ORDER; j = j + 1)
      if (num[e][j] != 0.0 || den[e][j] != 0.0)
        order[e] = j;
  endtask

  // Two-terminal elements
  task automatic resistor(input integer e, input integer p, input integer n, input real r);
    add_element(e, p, n, p, n, 1.0, 1.0, 0.0, 0.0, 0.0, r, 0.0, 0.0, 0.0);
  endtask

  task automatic conductance(input integer e, input integer p, input integer n, input real g);
    add_element(e, p, n, p, n, 1.0, g, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0);
  endtask

  task automatic capacitor(input integer e, input integer p, input integer n, input real c);
    add_element(e, p, n, p, n, 1.0, 0.0, c, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0);
  endtask

  task automatic coil(input integer e, input integer p, input integer n, input real l, input real r);
    add_element(e, p, n, p, n, 1.0, 1.0, 0.0, 0.0, 0.0, r, l, 0.0, 0.0);
  endtask

  task automatic series_rc(input integer e, input integer p, input integer n, input real r, input real c);
    add_element(e, p, n, p, n, 1.0, 0.0, c, 0.0, 0.0, 1.0, r * c, 0.0, 0.0);
  endtask

  // Cell as its pi model: input and output shunts, bridge, and Gm sinking current at d
  task automatic add_cell(input integer stage, input integer g, input integer d,
                          input real gin, input real cin, input real rin,
                          input real gout, input real cout, input real cgd,
                          input real b0, input real b1, input real b2, input real b3,
                          input real a1, input real a2, input real a3, input real current_limit);
    conductance(CELL_INPUT_G + stage, g, GROUND, gin);
    series_rc(CELL_INPUT_RC + stage, g, GROUND, rin, cin);
    conductance(CELL_OUTPUT_G + stage, d, GROUND, gout);
    capacitor(CELL_OUTPUT_C + stage, d, GROUND, cout);
    capacitor(CELL_BRIDGE + stage, g, d, cgd);
    add_element(CELL_GM + stage, d, GROUND, g, GROUND, GM_OMEGA,
                b0, GM_ORDER >= 1 ? b1 : 0.0, GM_ORDER >= 2 ? b2 : 0.0, GM_ORDER >= 3 ? b3 : 0.0,
                1.0, GM_ORDER >= 1 ? a1 : 0.0, GM_ORDER >= 2 ? a2 : 0.0, GM_ORDER >= 3 ? a3 : 0.0);
    if (current_limit <= 0.0)
      $fatal(1, "reeline_model: cell %0d has ISAT %g, which must be positive", stage, current_limit);
    isat[stage] = current_limit;
  endtask

  function automatic reg in_band(input integer row, input integer column);
    return row == GROUND || column == GROUND || (row - column <= BAND && column - row <= BAND);
  endfunction

  // Describe the amplifier
  task automatic describe;
    if (GM_ORDER < 1 || GM_ORDER > MAX_ORDER)
      $fatal(1, "reeline_model: GM_ORDER is %0d, not 1 to %0d", GM_ORDER, MAX_ORDER);

    // Port terminations, the source being 2 in_v behind PORT_R
    resistor(SOURCE_PORT, IN, GROUND, PORT_R);
    resistor(LOAD_PORT, OUT, GROUND, PORT_R);

    // Gate line from the input to its termination
    coil(GATE_COIL + 0, IN, G1, GATE_L0, GATE_R0);
    coil(GATE_COIL + 1, G1, G2, GATE_L1, GATE_R1);
    coil(GATE_COIL + 2, G2, G3, GATE_L2, GATE_R2);
    coil(GATE_COIL + 3, G3, G4, GATE_L3, GATE_R3);
    coil(GATE_COIL + 4, G4, GATE_END, GATE_L4, GATE_R4);
    capacitor(GATE_PAD + 1, G1, GROUND, GATE_PAD_C1);
    capacitor(GATE_PAD + 2, G2, GROUND, GATE_PAD_C2);
    capacitor(GATE_PAD + 3, G3, GROUND, GATE_PAD_C3);
    capacitor(GATE_PAD + 4, G4, GROUND, GATE_PAD_C4);
    resistor(GATE_TERM, GATE_END, VGB_BYPASS, GATE_TERM_R);
    capacitor(GATE_BYPASS, VGB_BYPASS, GROUND, GATE_BYPASS_C);
    resistor(GATE_FEED, VGB_BYPASS, GROUND, GATE_FEED_R);

    // Drain line from its termination to the output
    capacitor(DRAIN_BYPASS, BACK_END, GROUND, DRAIN_TERM_C);
    resistor(DRAIN_TERM, BACK_END, DRAIN_END, DRAIN_TERM_R);
    coil(DRAIN_COIL + 0, DRAIN_END, D1, DRAIN_L0, DRAIN_R0);
    coil(DRAIN_COIL + 1, D1, D2, DRAIN_L1, DRAIN_R1);
    coil(DRAIN_COIL + 2, D2, D3, DRAIN_L2, DRAIN_R2);
    coil(DRAIN_COIL + 3, D3, D4, DRAIN_L3, DRAIN_R3);
    coil(DRAIN_COIL + 4, D4, OUT, DRAIN_L4, DRAIN_R4);
    capacitor(DRAIN_PAD + 1, D1, GROUND, DRAIN_PAD_C1);
    capacitor(DRAIN_PAD + 2, D2, GROUND, DRAIN_PAD_C2);
    capacitor(DRAIN_PAD + 3, D3, GROUND, DRAIN_PAD_C3);
    capacitor(DRAIN_PAD + 4, D4, GROUND, DRAIN_PAD_C4);

    // Cells
    add_cell(1, G1, D1, CELL1_GIN, CELL1_CIN, CELL1_RIN, CELL1_GOUT, CELL1_COUT, CELL1_CGD,
             CELL1_GM_B0, CELL1_GM_B1, CELL1_GM_B2, CELL1_GM_B3,
             CELL1_GM_A1, CELL1_GM_A2, CELL1_GM_A3, CELL1_ISAT);
    add_cell(2, G2, D2, CELL2_GIN, CELL2_CIN, CELL2_RIN, CELL2_GOUT, CELL2_COUT, CELL2_CGD,
             CELL2_GM_B0, CELL2_GM_B1, CELL2_GM_B2, CELL2_GM_B3,
             CELL2_GM_A1, CELL2_GM_A2, CELL2_GM_A3, CELL2_ISAT);
    add_cell(3, G3, D3, CELL3_GIN, CELL3_CIN, CELL3_RIN, CELL3_GOUT, CELL3_COUT, CELL3_CGD,
             CELL3_GM_B0, CELL3_GM_B1, CELL3_GM_B2, CELL3_GM_B3,
             CELL3_GM_A1, CELL3_GM_A2, CELL3_GM_A3, CELL3_ISAT);
    add_cell(4, G4, D4, CELL4_GIN, CELL4_CIN, CELL4_RIN, CELL4_GOUT, CELL4_COUT, CELL4_CGD,
             CELL4_GM_B0, CELL4_GM_B1, CELL4_GM_B2, CELL4_GM_B3,
             CELL4_GM_A1, CELL4_GM_A2, CELL4_GM_A3, CELL4_ISAT);

    // Every element must be there, and within the band of the node numbering
    for (integer e = 0; e < ELEMENTS; e = e + 1) begin
      if (described[e] !== 1'b1)
        $fatal(1, "reeline_model: element %0d is not described", e);
      if (!in_band(pos[e], control_pos[e]) || !in_band(pos[e], control_neg[e])
          || !in_band(neg[e], control_pos[e]) || !in_band(neg[e], control_neg[e]))
        $fatal(1, "reeline_model: element %0d joins nodes more than %0d apart", e, BAND);
    end
  endtask

  // Coefficient of z^-i in (1 - z^-1)^j (1 + z^-1)^(m - j)
  function automatic real bilinear_term(input integer j, input integer m, input integer i);
    real poly [0:MAX_ORDER];
    for (integer n = 0; n <= MAX_ORDER; n = n + 1)
      poly[n] = n == 0 ? 1.0 : 0.0;
    for (integer term = 0; term < m; term = term + 1)
      for (integer n = MAX_ORDER; n >= 1; n = n - 1)
        poly[n] = poly[n] + (term < j ? -1.0 : 1.0) * poly[n - 1];
    return poly[i];
  endfunction

  // Map each element by the bilinear transform, x = (2 / (STEP scale)) (1 - z^-1) / (1 + z^-1)
  task automatic discretise;
    real stretch, power, a0;
    for (integer e = 0; e < ELEMENTS; e = e + 1) begin
      stretch = 2.0 / (STEP * scale[e]);
      for (integer i = 0; i <= MAX_ORDER; i = i + 1) begin
        num_z[e][i] = 0.0;
        den_z[e][i] = 0.0;
      end
      power = 1.0;
      for (integer j = 0; j <= order[e]; j = j + 1) begin
        for (integer i = 0; i <= order[e]; i = i + 1) begin
          num_z[e][i] = num_z[e][i] + num[e][j] * power * bilinear_term(j, order[e], i);
          den_z[e][i] = den_z[e][i] + den[e][j] * power * bilinear_term(j, order[e], i);
        end
        power = power * stretch;
      end
      a0 = den_z[e][0];
      if (a0 == 0.0)
        $fatal(1, "reeline_model: element %0d has no trapezoidal form, its denominator vanishes", e);
      for (integer i = 0; i <= MAX_ORDER; i = i + 1) begin
        num_z[e][i] = num_z[e][i] / a0;
        den_z[e][i] = den_z[e][i] / a0;
      end

      // A branch of the step is of first order at most
      g[e] = num_z[e][0];
      a[e] = den_z[e][1];
      k[e] = num_z[e][1] - den_z[e][1] * num_z[e][0];
      if (e < CELL_GM + 1 || e > CELL_GM + 4)
        if (order[e] > 1 || control_pos[e] != pos[e] || control_neg[e] != neg[e])
          $fatal(1, "reeline_model: element %0d is not a first-order branch", e);
    end
  endtask

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Factor the step matrix once, without pivoting, which keeps the band
  task automatic factor;
    real largest;
    for (integer i = 0; i <= NODES; i = i + 1)
      for (integer j = 0; j <= NODES; j = j + 1)
        lu[i][j] = 0.0;
    for (integer e = 0; e < ELEMENTS; e = e + 1) begin
      lu[pos[e]][control_pos[e]] = lu[pos[e]][control_pos[e]] + g[e];
      lu[pos[e]][control_neg[e]] = lu[pos[e]][control_neg[e]] - g[e];
      lu[neg[e]][control_pos[e]] = lu[neg[e]][control_pos[e]] - g[e];
      lu[neg[e]][control_neg[e]] = lu[neg[e]][control_neg[e]] + g[e];
    end

    for (integer c = 0; c < NODES; c = c + 1) begin
      largest = 0.0;
      for (integer j = 0; j < NODES; j = j + 1)
        largest = absolute(lu[c][j]) > largest ? absolute(lu[c][j]) : largest;
      if (absolute(lu[c][c]) <= 1e-9 * largest)
        $fatal(1, "reeline_model: pivot %0d of the step matrix is %g, too small to factor without pivoting",
               c, lu[c][c]);
      for (integer i = c + 1; i < NODES; i = i + 1)
        if (lu[i][c] != 0.0) begin
          lu[i][c] = lu[i][c] / lu[c][c];
          for (integer j = c + 1; j < NODES; j = j + 1)
            lu[i][j] = lu[i][j] - lu[i][c] * lu[c][j];
        end
    end

    for (integer i = 0; i < NODES; i = i + 1) begin
      lower1[i] = i >= 1 ? lu[i][i - 1] : 0.0;
      lower2[i] = i >= 2 ? lu[i][i - 2] : 0.0;
      upper1[i] = i + 1 < NODES ? lu[i][i + 1] / lu[i][i] : 0.0;
      upper2[i] = i + 2 < NODES ? lu[i][i + 2] / lu[i][i] : 0.0;
      inverse_pivot[i] = 1.0 / lu[i][i];
    end
  endtask

  // Clear every state, as at time 0
  task automatic restart;
    for (integer e = 0; e < ELEMENTS; e = e + 1)
      h[e] = 0.0;
    for (integer stage = 1; stage <= 4; stage = stage + 1) begin
      residual[stage] = 0.0;
      for (integer j = 0; j <= MAX_ORDER; j = j + 1)
        gm_state[stage][j] = 0.0;
    end
    for (integer i = 0; i <= NODES; i = i + 1) begin
      rhs[i] = 0.0;
      v[i] = 0.0;
    end
    in_bad_stretch = 0;
    out_v = 0.0;
  endtask

  task automatic build;
    if (!built) begin
      describe;
      discretise;
      factor;
      restart;
      built = 1;
    end
  endtask

  // Step of a branch and of a stage, written out so that every index is a constant
  `define REELINE_BRANCH(e, p, n) h[e] = k[e] * (v[p] - v[n]) - a[e] * h[e];
  `define REELINE_GM(stage, gate, drain) \
    gm_current[stage] = g[CELL_GM + stage] * v[gate] + gm_state[stage][0]; \
    gm_state[stage][0] = num_z[CELL_GM + stage][1] * v[gate] - den_z[CELL_GM + stage][1] * gm_current[stage] \
                        + gm_state[stage][1]; \
    gm_state[stage][1] = num_z[CELL_GM + stage][2] * v[gate] - den_z[CELL_GM + stage][2] * gm_current[stage] \
                        + gm_state[stage][2]; \
    gm_state[stage][2] = num_z[CELL_GM + stage][3] * v[gate] - den_z[CELL_GM + stage][3] * gm_current[stage]; \
    residual[stage] = isat[stage] * $tanh(gm_current[stage] / isat[stage]) - gm_current[stage];

  // One time step
  real sample;
  task advance;
    // Check the sample, NaN and infinity giving NaN when taken from themselves
    sample = in_v;
    if (sample - sample != 0.0) begin
      bad_samples = bad_samples + 1;
      if (!in_bad_stretch) begin
        bad_stretches = bad_stretches + 1;
        $error("reeline_model: input sample %g at %0t ps is not a number, so the output is NaN until it is",
               sample, $time);
      end
      in_bad_stretch = 1;
      sample = 0.0;
    end else begin
      in_bad_stretch = 0;
    end

    // Sum the source and the history currents at each node
    // A stage's limit enters as a current beside its Gm, one step late, so that the step stays a
    // single substitution. It is zero at small signal.
    rhs[BACK_END] = -h[DRAIN_BYPASS];
    rhs[IN] = 2.0 * sample / PORT_R - h[GATE_COIL + 0];
    rhs[DRAIN_END] = -h[DRAIN_COIL + 0];
    rhs[G1] = h[GATE_COIL + 0] - h[GATE_COIL + 1] - h[GATE_PAD + 1] - h[CELL_INPUT_RC + 1] - h[CELL_BRIDGE + 1];
    rhs[G2] = h[GATE_COIL + 1] - h[GATE_COIL + 2] - h[GATE_PAD + 2] - h[CELL_INPUT_RC + 2] - h[CELL_BRIDGE + 2];
    rhs[G3] = h[GATE_COIL + 2] - h[GATE_COIL + 3] - h[GATE_PAD + 3] - h[CELL_INPUT_RC + 3] - h[CELL_BRIDGE + 3];
    rhs[G4] = h[GATE_COIL + 3] - h[GATE_COIL + 4] - h[GATE_PAD + 4] - h[CELL_INPUT_RC + 4] - h[CELL_BRIDGE + 4];
    rhs[D1] = h[DRAIN_COIL + 0] - h[DRAIN_COIL + 1] - h[DRAIN_PAD + 1] - h[CELL_OUTPUT_C + 1] + h[CELL_BRIDGE + 1]
              - gm_state[1][0] - residual[1];
    rhs[D2] = h[DRAIN_COIL + 1] - h[DRAIN_COIL + 2] - h[DRAIN_PAD + 2] - h[CELL_OUTPUT_C + 2] + h[CELL_BRIDGE + 2]
              - gm_state[2][0] - residual[2];
    rhs[D3] = h[DRAIN_COIL + 2] - h[DRAIN_COIL + 3] - h[DRAIN_PAD + 3] - h[CELL_OUTPUT_C + 3] + h[CELL_BRIDGE + 3]
              - gm_state[3][0] - residual[3];
    rhs[D4] = h[DRAIN_COIL + 3] - h[DRAIN_COIL + 4] - h[DRAIN_PAD + 4] - h[CELL_OUTPUT_C + 4] + h[CELL_BRIDGE + 4]
              - gm_state[4][0] - residual[4];
    rhs[GATE_END] = h[GATE_COIL + 4];
    rhs[OUT] = h[DRAIN_COIL + 4];
    rhs[VGB_BYPASS] = -h[GATE_BYPASS];

    // Substitute forward through L
    v[0] = rhs[0];
    v[1] = rhs[1] - lower1[1] * v[0];
    v[2] = rhs[2] - lower1[2] * v[1] - lower2[2] * v[0];
    v[3] = rhs[3] - lower1[3] * v[2] - lower2[3] * v[1];
    v[4] = rhs[4] - lower1[4] * v[3] - lower2[4] * v[2];
    v[5] = rhs[5] - lower1[5] * v[4] - lower2[5] * v[3];
    v[6] = rhs[6] - lower1[6] * v[5] - lower2[6] * v[4];
    v[7] = rhs[7] - lower1[7] * v[6] - lower2[7] * v[5];
    v[8] = rhs[8] - lower1[8] * v[7] - lower2[8] * v[6];
    v[9] = rhs[9] - lower1[9] * v[8] - lower2[9] * v[7];
    v[10] = rhs[10] - lower1[10] * v[9] - lower2[10] * v[8];
    v[11] = rhs[11] - lower1[11] * v[10] - lower2[11] * v[9];
    v[12] = rhs[12] - lower1[12] * v[11] - lower2[12] * v[10];
    v[13] = rhs[13] - lower1[13] * v[12] - lower2[13] * v[11];

    // Substitute back through U
    v[13] = v[13] * inverse_pivot[13];
    v[12] = v[12] * inverse_pivot[12] - upper1[12] * v[13];
    v[11] = v[11] * inverse_pivot[11] - upper1[11] * v[12] - upper2[11] * v[13];
    v[10] = v[10] * inverse_pivot[10] - upper1[10] * v[11] - upper2[10] * v[12];
    v[9] = v[9] * inverse_pivot[9] - upper1[9] * v[10] - upper2[9] * v[11];
    v[8] = v[8] * inverse_pivot[8] - upper1[8] * v[9] - upper2[8] * v[10];
    v[7] = v[7] * inverse_pivot[7] - upper1[7] * v[8] - upper2[7] * v[9];
    v[6] = v[6] * inverse_pivot[6] - upper1[6] * v[7] - upper2[6] * v[8];
    v[5] = v[5] * inverse_pivot[5] - upper1[5] * v[6] - upper2[5] * v[7];
    v[4] = v[4] * inverse_pivot[4] - upper1[4] * v[5] - upper2[4] * v[6];
    v[3] = v[3] * inverse_pivot[3] - upper1[3] * v[4] - upper2[3] * v[5];
    v[2] = v[2] * inverse_pivot[2] - upper1[2] * v[3] - upper2[2] * v[4];
    v[1] = v[1] * inverse_pivot[1] - upper1[1] * v[2] - upper2[1] * v[3];
    v[0] = v[0] * inverse_pivot[0] - upper1[0] * v[1] - upper2[0] * v[2];

    // Advance the cells' Gm and limits
    `REELINE_GM(1, G1, D1)
    `REELINE_GM(2, G2, D2)
    `REELINE_GM(3, G3, D3)
    `REELINE_GM(4, G4, D4)

    // Advance the history of every branch
    `REELINE_BRANCH(GATE_COIL + 0, IN, G1)
    `REELINE_BRANCH(GATE_COIL + 1, G1, G2)
    `REELINE_BRANCH(GATE_COIL + 2, G2, G3)
    `REELINE_BRANCH(GATE_COIL + 3, G3, G4)
    `REELINE_BRANCH(GATE_COIL + 4, G4, GATE_END)
    `REELINE_BRANCH(DRAIN_COIL + 0, DRAIN_END, D1)
    `REELINE_BRANCH(DRAIN_COIL + 1, D1, D2)
    `REELINE_BRANCH(DRAIN_COIL + 2, D2, D3)
    `REELINE_BRANCH(DRAIN_COIL + 3, D3, D4)
    `REELINE_BRANCH(DRAIN_COIL + 4, D4, OUT)
    `REELINE_BRANCH(GATE_PAD + 1, G1, GROUND)
    `REELINE_BRANCH(GATE_PAD + 2, G2, GROUND)
    `REELINE_BRANCH(GATE_PAD + 3, G3, GROUND)
    `REELINE_BRANCH(GATE_PAD + 4, G4, GROUND)
    `REELINE_BRANCH(DRAIN_PAD + 1, D1, GROUND)
    `REELINE_BRANCH(DRAIN_PAD + 2, D2, GROUND)
    `REELINE_BRANCH(DRAIN_PAD + 3, D3, GROUND)
    `REELINE_BRANCH(DRAIN_PAD + 4, D4, GROUND)
    `REELINE_BRANCH(CELL_INPUT_RC + 1, G1, GROUND)
    `REELINE_BRANCH(CELL_INPUT_RC + 2, G2, GROUND)
    `REELINE_BRANCH(CELL_INPUT_RC + 3, G3, GROUND)
    `REELINE_BRANCH(CELL_INPUT_RC + 4, G4, GROUND)
    `REELINE_BRANCH(CELL_OUTPUT_C + 1, D1, GROUND)
    `REELINE_BRANCH(CELL_OUTPUT_C + 2, D2, GROUND)
    `REELINE_BRANCH(CELL_OUTPUT_C + 3, D3, GROUND)
    `REELINE_BRANCH(CELL_OUTPUT_C + 4, D4, GROUND)
    `REELINE_BRANCH(CELL_BRIDGE + 1, G1, D1)
    `REELINE_BRANCH(CELL_BRIDGE + 2, G2, D2)
    `REELINE_BRANCH(CELL_BRIDGE + 3, G3, D3)
    `REELINE_BRANCH(CELL_BRIDGE + 4, G4, D4)
    `REELINE_BRANCH(GATE_BYPASS, VGB_BYPASS, GROUND)
    `REELINE_BRANCH(DRAIN_BYPASS, BACK_END, GROUND)

    steps = steps + 1;
    out_v = in_bad_stretch ? not_a_number : v[OUT];
  endtask

  `undef REELINE_BRANCH
  `undef REELINE_GM

  // Frequency at which the trapezoidal step gives the response at frequency
  function automatic real prewarped(input real frequency);
    return $tan(PI * frequency * STEP) / (PI * STEP);
  endfunction

  // Admittance of one element at x = j x_imag
  task automatic element_admittance(input integer e, input real x_imag, output real re, output real im);
    real n_re, n_im, d_re, d_im, t, magnitude;
    n_re = 0.0;
    n_im = 0.0;
    d_re = 0.0;
    d_im = 0.0;
    for (integer j = MAX_ORDER; j >= 0; j = j - 1) begin
      t = num[e][j] - n_im * x_imag;
      n_im = n_re * x_imag;
      n_re = t;
      t = den[e][j] - d_im * x_imag;
      d_im = d_re * x_imag;
      d_re = t;
    end
    magnitude = d_re * d_re + d_im * d_im;
    re = (n_re * d_re + n_im * d_im) / magnitude;
    im = (n_im * d_re - n_re * d_im) / magnitude;
  endtask

  // Complex nodal solve at one frequency with each port driven in turn by a unit incident wave
  task automatic solve_frequency(input real frequency);
    real g_re, g_im, magnitude, factor_re, factor_im, t, re, im;
    integer best, e, last_row, last_column;
    build;
    for (integer i = 0; i <= NODES; i = i + 1) begin
      for (integer j = 0; j <= NODES; j = j + 1) begin
        y_re[i][j] = 0.0;
        y_im[i][j] = 0.0;
      end
      for (integer port = 0; port < 2; port = port + 1) begin
        x_re[i][port] = 0.0;
        x_im[i][port] = 0.0;
      end
    end
    x_re[IN][0] = 2.0 / PORT_R;
    x_re[OUT][1] = 2.0 / PORT_R;

    // Stamp every element
    for (e = 0; e < ELEMENTS; e = e + 1) begin
      element_admittance(e, 2.0 * PI * frequency / scale[e], g_re, g_im);
      y_re[pos[e]][control_pos[e]] = y_re[pos[e]][control_pos[e]] + g_re;
      y_im[pos[e]][control_pos[e]] = y_im[pos[e]][control_pos[e]] + g_im;
      y_re[pos[e]][control_neg[e]] = y_re[pos[e]][control_neg[e]] - g_re;
      y_im[pos[e]][control_neg[e]] = y_im[pos[e]][control_neg[e]] - g_im;
      y_re[neg[e]][control_pos[e]] = y_re[neg[e]][control_pos[e]] - g_re;
      y_im[neg[e]][control_pos[e]] = y_im[neg[e]][control_pos[e]] - g_im;
      y_re[neg[e]][control_neg[e]] = y_re[neg[e]][control_neg[e]] + g_re;
      y_im[neg[e]][control_neg[e]] = y_im[neg[e]][control_neg[e]] + g_im;
    end

    // Eliminate with partial pivoting inside the band, where the fill of a band matrix stays
    for (integer c = 0; c < NODES; c = c + 1) begin
      last_row = c + BAND < NODES ? c + BAND : NODES - 1;
      last_column = c + 2 * BAND < NODES ? c + 2 * BAND : NODES - 1;
      best = c;
      for (integer i = c + 1; i <= last_row; i = i + 1)
        if (y_re[i][c] * y_re[i][c] + y_im[i][c] * y_im[i][c]
            > y_re[best][c] * y_re[best][c] + y_im[best][c] * y_im[best][c])
          best = i;
      if (best != c) begin
        for (integer j = c; j <= last_column; j = j + 1) begin
          t = y_re[c][j]; y_re[c][j] = y_re[best][j]; y_re[best][j] = t;
          t = y_im[c][j]; y_im[c][j] = y_im[best][j]; y_im[best][j] = t;
        end
        for (integer port = 0; port < 2; port = port + 1) begin
          t = x_re[c][port]; x_re[c][port] = x_re[best][port]; x_re[best][port] = t;
          t = x_im[c][port]; x_im[c][port] = x_im[best][port]; x_im[best][port] = t;
        end
      end
      magnitude = y_re[c][c] * y_re[c][c] + y_im[c][c] * y_im[c][c];
      if (magnitude == 0.0)
        $fatal(1, "reeline_model: the nodal matrix is singular at %g Hz", frequency);
      for (integer i = c + 1; i <= last_row; i = i + 1)
        if (y_re[i][c] != 0.0 || y_im[i][c] != 0.0) begin
          factor_re = (y_re[i][c] * y_re[c][c] + y_im[i][c] * y_im[c][c]) / magnitude;
          factor_im = (y_im[i][c] * y_re[c][c] - y_re[i][c] * y_im[c][c]) / magnitude;
          for (integer j = c; j <= last_column; j = j + 1) begin
            t = y_re[i][j] - (factor_re * y_re[c][j] - factor_im * y_im[c][j]);
            y_im[i][j] = y_im[i][j] - (factor_re * y_im[c][j] + factor_im * y_re[c][j]);
            y_re[i][j] = t;
          end
          for (integer port = 0; port < 2; port = port + 1) begin
            t = x_re[i][port] - (factor_re * x_re[c][port] - factor_im * x_im[c][port]);
            x_im[i][port] = x_im[i][port] - (factor_re * x_im[c][port] + factor_im * x_re[c][port]);
            x_re[i][port] = t;
          end
        end
    end

    // Substitute back
    for (integer i = NODES - 1; i >= 0; i = i - 1) begin
      last_column = i + 2 * BAND < NODES ? i + 2 * BAND : NODES - 1;
      magnitude = y_re[i][i] * y_re[i][i] + y_im[i][i] * y_im[i][i];
      for (integer port = 0; port < 2; port = port + 1) begin
        re = x_re[i][port];
        im = x_im[i][port];
        for (integer j = i + 1; j <= last_column; j = j + 1) begin
          re = re - (y_re[i][j] * x_re[j][port] - y_im[i][j] * x_im[j][port]);
          im = im - (y_re[i][j] * x_im[j][port] + y_im[i][j] * x_re[j][port]);
        end
        x_re[i][port] = (re * y_re[i][i] + im * y_im[i][i]) / magnitude;
        x_im[i][port] = (im * y_re[i][i] - re * y_im[i][i]) / magnitude;
      end
    end
  endtask

  // S-parameters at one frequency, PORT_R reference
  task automatic s_parameters(input real frequency,
                              output real s21_re, output real s21_im,
                              output real s11_re, output real s11_im,
                              output real s22_re, output real s22_im);
    solve_frequency(frequency);
    s21_re = x_re[OUT][0];
    s21_im = x_im[OUT][0];
    s11_re = x_re[IN][0] - 1.0;
    s11_im = x_im[IN][0];
    s22_re = x_re[OUT][1] - 1.0;
    s22_im = x_im[OUT][1];
  endtask

  task automatic s21(input real frequency, output real re, output real im);
    solve_frequency(frequency);
    re = x_re[OUT][0];
    im = x_im[OUT][0];
  endtask

  // Group delay from the turn of S21's phase across spacing, centred on frequency
  task automatic group_delay(input real frequency, input real spacing, output real delay);
    real low_re, low_im, high_re, high_im;
    s21(frequency - 0.5 * spacing, low_re, low_im);
    s21(frequency + 0.5 * spacing, high_re, high_im);
    delay = -$atan2(high_im * low_re - high_re * low_im, high_re * low_re + high_im * low_im)
            / (2.0 * PI * spacing);
  endtask

endmodule

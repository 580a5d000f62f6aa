// Reeline real-number model
`timescale 1ps / 1ps

module reeline_model #(
  parameter CORNER = reeline_params::CORNER,
  parameter real TEMPERATURE = reeline_params::TEMPERATURE,
  parameter real PORT_R = reeline_params::PORT_R,

  // The lines come from the package's table. A testbench may instead add its own lines with the
  // add_ tasks and then call build, and may change the terminations by element.
  parameter int PACKAGE_LINES = 1,
  parameter real GATE_TERM_R = -1.0,
  parameter real GATE_BYPASS_C = -1.0,
  parameter real DRAIN_TERM_R = -1.0,
  parameter real DRAIN_TERM_C = -1.0,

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

  // Fixed nodes, as the package numbers them. Ground is 0 and stays at 0 V outside every solve.
  localparam integer GROUND = 0;
  localparam integer IN = 1;
  localparam integer OUT = 2;
  localparam integer FIRST_GATE = 3;
  localparam integer FIRST_DRAIN = 7;
  localparam integer FIRST_FREE_NODE = 11;
  localparam integer MAX_NODES = 64;
  localparam integer MAX_ELEMENTS = 256;
  localparam integer MAX_ORDER = 3;

  // Element kinds of the line table
  localparam integer RESISTOR = 1;
  localparam integer CAPACITOR = 2;
  localparam integer COIL = 3;
  localparam integer COUPLED_COIL = 4;
  localparam integer FOLLOWER = 5;

  // An element carries a current from pos to neg of Y(x) times the voltage from control_pos to
  // control_neg, with Y(x) = (b0 + b1 x + ...) / (a0 + a1 x + ...) and x = s / scale. A branch is
  // its own control.
  integer elements = 0;
  integer nodes = FIRST_FREE_NODE - 1;
  integer pos [0:MAX_ELEMENTS-1];
  integer neg [0:MAX_ELEMENTS-1];
  integer control_pos [0:MAX_ELEMENTS-1];
  integer control_neg [0:MAX_ELEMENTS-1];
  integer order [0:MAX_ELEMENTS-1];
  integer stage_of [0:MAX_ELEMENTS-1];
  real scale [0:MAX_ELEMENTS-1];
  real num [0:MAX_ELEMENTS-1][0:MAX_ORDER];
  real den [0:MAX_ELEMENTS-1][0:MAX_ORDER];

  // Trapezoidal form of each element, normalised to den_z[0] = 1, stepped as a direct form II
  // transposed filter: i = g v + state[0]
  real num_z [0:MAX_ELEMENTS-1][0:MAX_ORDER];
  real den_z [0:MAX_ELEMENTS-1][0:MAX_ORDER];
  real g [0:MAX_ELEMENTS-1];
  real state [0:MAX_ELEMENTS-1][0:MAX_ORDER-1];

  // Each cell's Gm element, its limit, and the limit's correction taken one step late
  integer gm_element [1:4];
  real isat [1:4];
  real residual [1:4];

  // Elimination order of the nodes, and the step matrix's sparse LU factors in that order, the
  // upper rows scaled by their pivots
  integer node_at [0:MAX_NODES-1];
  integer position [0:MAX_NODES];
  reg adjacent [0:MAX_NODES][0:MAX_NODES];
  real lu [0:MAX_NODES-1][0:MAX_NODES-1];
  integer lower_count, upper_count;
  integer lower_row [0:MAX_NODES*MAX_NODES-1];
  integer lower_column [0:MAX_NODES*MAX_NODES-1];
  real lower_value [0:MAX_NODES*MAX_NODES-1];
  integer upper_row [0:MAX_NODES*MAX_NODES-1];
  integer upper_column [0:MAX_NODES*MAX_NODES-1];
  real upper_value [0:MAX_NODES*MAX_NODES-1];
  real inverse_pivot [0:MAX_NODES-1];
  real rhs [0:MAX_NODES];
  real y [0:MAX_NODES];
  real v [0:MAX_NODES];

  // Elements with a history, split by order, each with its nodes as slots of the elimination
  // order and ground as the last slot, so that the step needs no lookup of the order
  integer first_count, higher_count, ground_slot, in_slot, out_slot;
  integer first_element [0:MAX_ELEMENTS-1];
  integer first_pos [0:MAX_ELEMENTS-1];
  integer first_neg [0:MAX_ELEMENTS-1];
  integer first_control_pos [0:MAX_ELEMENTS-1];
  integer first_control_neg [0:MAX_ELEMENTS-1];
  real first_k [0:MAX_ELEMENTS-1];
  real first_a [0:MAX_ELEMENTS-1];
  real first_state [0:MAX_ELEMENTS-1];
  integer higher_element [0:MAX_ELEMENTS-1];
  integer higher_pos [0:MAX_ELEMENTS-1];
  integer higher_neg [0:MAX_ELEMENTS-1];
  integer higher_control_pos [0:MAX_ELEMENTS-1];
  integer higher_control_neg [0:MAX_ELEMENTS-1];
  integer drain_slot [1:4];
  integer gate_slot [1:4];

  // The package can carry this network's step as straight-line statements, which run about ten times
  // faster in a simulator than the loops over the lists. They are used only when the plan they were
  // written from matches this network's lists exactly.
  string plan;
  reg planned = 0;

  // Complex nodal matrix in elimination order, with a right-hand side for each driven port
  real y_re [0:MAX_NODES-1][0:MAX_NODES-1];
  real y_im [0:MAX_NODES-1][0:MAX_NODES-1];
  real x_re [0:MAX_NODES-1][0:1];
  real x_im [0:MAX_NODES-1][0:1];
  real node_re [0:MAX_NODES][0:1];
  real node_im [0:MAX_NODES][0:1];

  // Status a testbench can read
  integer steps = 0;
  integer bad_samples = 0;
  integer bad_stretches = 0;
  reg in_bad_stretch = 0;
  reg built = 0;
  reg paused = 0;
  real not_a_number;

  // Build the network from the package and, for the time domain, run one step per picosecond
  // A model without the package's lines waits for its testbench to add them and call build.
  initial begin
    not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
    out_v = 0.0;
    if (PACKAGE_LINES != 0)
      build;
    if (TIME_DOMAIN != 0) begin
      forever begin
        // Wait out the zero-delay updates of this time, so that the step sees the testbench's sample
        #0;
        if (built && !paused)
          advance;
        #1;
      end
    end
  end

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Add one element, dropping a factor of x that its numerator and denominator share
  task automatic add_element(input integer p, input integer n, input integer cp, input integer cn,
                             input real x_scale, input integer stage,
                             input real b0, input real b1, input real b2, input real b3,
                             input real a0, input real a1, input real a2, input real a3);
    integer e;
    if (built)
      $fatal(1, "reeline_model: an element is added after the network was built");
    if (elements >= MAX_ELEMENTS)
      $fatal(1, "reeline_model: more than %0d elements", MAX_ELEMENTS);
    if (p < 0 || n < 0 || cp < 0 || cn < 0 || p >= MAX_NODES || n >= MAX_NODES || cp >= MAX_NODES
        || cn >= MAX_NODES)
      $fatal(1, "reeline_model: element %0d joins nodes %0d, %0d, %0d and %0d, outside 0 to %0d",
             elements, p, n, cp, cn, MAX_NODES - 1);
    e = elements;
    elements = elements + 1;
    pos[e] = p;
    neg[e] = n;
    control_pos[e] = cp;
    control_neg[e] = cn;
    scale[e] = x_scale;
    stage_of[e] = stage;
    num[e][0] = b0;
    num[e][1] = b1;
    num[e][2] = b2;
    num[e][3] = b3;
    den[e][0] = a0;
    den[e][1] = a1;
    den[e][2] = a2;
    den[e][3] = a3;
    while (num[e][0] == 0.0 && den[e][0] == 0.0 && (num[e][1] != 0.0 || den[e][1] != 0.0)) begin
      for (integer j = 0; j < MAX_ORDER; j = j + 1) begin
        num[e][j] = num[e][j + 1];
        den[e][j] = den[e][j + 1];
      end
      num[e][MAX_ORDER] = 0.0;
      den[e][MAX_ORDER] = 0.0;
    end
    if (den[e][0] == 0.0 && den[e][1] == 0.0 && den[e][2] == 0.0 && den[e][3] == 0.0)
      $fatal(1, "reeline_model: element %0d has a denominator of zero", e);

    // Keep the order down to the highest term in use, so that no unused pole sits at z = -1
    order[e] = 0;
    for (integer j = 1; j <= MAX_ORDER; j = j + 1)
      if (num[e][j] != 0.0 || den[e][j] != 0.0)
        order[e] = j;
    if (p > nodes) nodes = p;
    if (n > nodes) nodes = n;
    if (cp > nodes) nodes = cp;
    if (cn > nodes) nodes = cn;
  endtask

  // Line elements, between nodes as the package numbers them
  task automatic add_resistor(input integer a, input integer b, input real r);
    if (r <= 0.0)
      $fatal(1, "reeline_model: a resistor of %g ohm between nodes %0d and %0d", r, a, b);
    add_element(a, b, a, b, 1.0, 0, 1.0, 0.0, 0.0, 0.0, r, 0.0, 0.0, 0.0);
  endtask

  task automatic add_capacitor(input integer a, input integer b, input real c);
    add_element(a, b, a, b, 1.0, 0, 0.0, c, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0);
  endtask

  task automatic add_coil(input integer a, input integer b, input real l, input real r);
    add_element(a, b, a, b, 1.0, 0, 1.0, 0.0, 0.0, 0.0, r, l, 0.0, 0.0);
  endtask

  // Centre-tapped coil: halves l1 (a to tap) and l2 (tap to b) with mutual inductance m
  // The halves are stamped as the exact admittance matrix of Z = [r1 + s l1, s m; s m, r2 + s l2],
  // which needs no inner node and stays finite at m = 0, where a T equivalent's -m arm would not.
  task automatic add_coupled_coil(input integer a, input integer tap, input integer b,
                                  input real l1, input real l2, input real m, input real r1, input real r2);
    real d0, d1, d2;
    if (m == 0.0) begin
      add_coil(a, tap, l1, r1);
      add_coil(tap, b, l2, r2);
    end else begin
      d0 = r1 * r2;
      d1 = r1 * l2 + r2 * l1;
      d2 = l1 * l2 - m * m;
      if (l1 <= 0.0 || l2 <= 0.0 || d2 <= 0.0)
        $fatal(1, "reeline_model: a coupled coil of %g and %g H with %g H between them is not passive",
               l1, l2, m);
      add_element(a, tap, a, tap, 1.0, 0, r2, l2, 0.0, 0.0, d0, d1, d2, 0.0);
      add_element(a, tap, tap, b, 1.0, 0, 0.0, -m, 0.0, 0.0, d0, d1, d2, 0.0);
      add_element(tap, b, a, tap, 1.0, 0, 0.0, -m, 0.0, 0.0, d0, d1, d2, 0.0);
      add_element(tap, b, tap, b, 1.0, 0, r1, l1, 0.0, 0.0, d0, d1, d2, 0.0);
    end
  endtask

  // Follower from a to b: open-circuit gain (g0 + g1 s) / (1 + a1 s) behind r + s l, drawing no
  // input current
  // It is stamped as its Norton form, the output impedance from b to ground beside a current of
  // gain / impedance times v(a) into b.
  task automatic add_follower(input integer a, input integer b, input real g0, input real g1, input real a1,
                              input real r, input real l);
    if (r <= 0.0 || l < 0.0 || a1 < 0.0)
      $fatal(1, "reeline_model: a follower of %g ohm, %g H and a pole of %g s is not passive at its output",
             r, l, a1);
    add_coil(b, GROUND, l, r);
    add_element(b, GROUND, a, GROUND, 1.0, 0, -g0, -g1, 0.0, 0.0, r, r * a1 + l, l * a1, 0.0);
  endtask

  // Cell as its pi model: input and output shunts, bridge, and Gm sinking current at d
  task automatic add_cell(input integer stage, input real gin, input real cin, input real rin,
                          input real gout, input real cout, input real cgd,
                          input real b0, input real b1, input real b2, input real b3,
                          input real a1, input real a2, input real a3, input real current_limit);
    integer gate, drain;
    gate = FIRST_GATE + stage - 1;
    drain = FIRST_DRAIN + stage - 1;
    add_element(gate, GROUND, gate, GROUND, 1.0, 0, gin, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0);
    add_element(gate, GROUND, gate, GROUND, 1.0, 0, 0.0, cin, 0.0, 0.0, 1.0, rin * cin, 0.0, 0.0);
    add_element(drain, GROUND, drain, GROUND, 1.0, 0, gout, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0);
    add_capacitor(drain, GROUND, cout);
    add_capacitor(gate, drain, cgd);
    gm_element[stage] = elements;
    add_element(drain, GROUND, gate, GROUND, GM_OMEGA, stage,
                b0, GM_ORDER >= 1 ? b1 : 0.0, GM_ORDER >= 2 ? b2 : 0.0, GM_ORDER >= 3 ? b3 : 0.0,
                1.0, GM_ORDER >= 1 ? a1 : 0.0, GM_ORDER >= 2 ? a2 : 0.0, GM_ORDER >= 3 ? a3 : 0.0);
    if (current_limit <= 0.0)
      $fatal(1, "reeline_model: cell %0d has ISAT %g, which must be positive", stage, current_limit);
    isat[stage] = current_limit;
  endtask

  // Value of a package element's field, or the override given for it
  function automatic real line_value(input integer element, input integer field);
    real value;
    value = reeline_params::line(element, field);
    if (field == 4 && element == reeline_params::GATE_TERM_ELEMENT && GATE_TERM_R >= 0.0)
      value = GATE_TERM_R;
    if (field == 4 && element == reeline_params::GATE_BYPASS_ELEMENT && GATE_BYPASS_C >= 0.0)
      value = GATE_BYPASS_C;
    if (field == 4 && element == reeline_params::DRAIN_TERM_ELEMENT && DRAIN_TERM_R >= 0.0)
      value = DRAIN_TERM_R;
    if (field == 4 && element == reeline_params::DRAIN_BYPASS_ELEMENT && DRAIN_TERM_C >= 0.0)
      value = DRAIN_TERM_C;
    return value;
  endfunction

  // Add the package's lines, each element as a kind, three nodes and five values
  task automatic add_package_lines;
    integer kind, a, b, c;
    for (integer element = 0; element < reeline_params::LINE_ELEMENTS; element = element + 1) begin
      kind = $rtoi(line_value(element, 0));
      a = $rtoi(line_value(element, 1));
      b = $rtoi(line_value(element, 2));
      c = $rtoi(line_value(element, 3));
      case (kind)
        RESISTOR: add_resistor(a, b, line_value(element, 4));
        CAPACITOR: add_capacitor(a, b, line_value(element, 4));
        COIL: add_coil(a, b, line_value(element, 4), line_value(element, 5));
        COUPLED_COIL: add_coupled_coil(a, b, c, line_value(element, 4), line_value(element, 5),
                                       line_value(element, 6), line_value(element, 7), line_value(element, 8));
        FOLLOWER: add_follower(a, b, line_value(element, 4), line_value(element, 5), line_value(element, 6),
                               line_value(element, 7), line_value(element, 8));
        default: $fatal(1, "reeline_model: line element %0d is of kind %0d, which the model does not know",
                        element, kind);
      endcase
    end
    if (reeline_params::LINE_NODES != nodes)
      $fatal(1, "reeline_model: the package names %0d nodes and its lines reach %0d",
             reeline_params::LINE_NODES, nodes);
  endtask

  // Describe the ports and the cells around the lines
  task automatic describe;
    if (GM_ORDER < 1 || GM_ORDER > MAX_ORDER)
      $fatal(1, "reeline_model: GM_ORDER is %0d, not 1 to %0d", GM_ORDER, MAX_ORDER);
    if (PACKAGE_LINES != 0)
      add_package_lines;
    else if (elements == 0)
      $fatal(1, "reeline_model: no lines were added before the build");

    // Port terminations, the source being 2 in_v behind PORT_R
    add_resistor(IN, GROUND, PORT_R);
    add_resistor(OUT, GROUND, PORT_R);

    add_cell(1, CELL1_GIN, CELL1_CIN, CELL1_RIN, CELL1_GOUT, CELL1_COUT, CELL1_CGD,
             CELL1_GM_B0, CELL1_GM_B1, CELL1_GM_B2, CELL1_GM_B3,
             CELL1_GM_A1, CELL1_GM_A2, CELL1_GM_A3, CELL1_ISAT);
    add_cell(2, CELL2_GIN, CELL2_CIN, CELL2_RIN, CELL2_GOUT, CELL2_COUT, CELL2_CGD,
             CELL2_GM_B0, CELL2_GM_B1, CELL2_GM_B2, CELL2_GM_B3,
             CELL2_GM_A1, CELL2_GM_A2, CELL2_GM_A3, CELL2_ISAT);
    add_cell(3, CELL3_GIN, CELL3_CIN, CELL3_RIN, CELL3_GOUT, CELL3_COUT, CELL3_CGD,
             CELL3_GM_B0, CELL3_GM_B1, CELL3_GM_B2, CELL3_GM_B3,
             CELL3_GM_A1, CELL3_GM_A2, CELL3_GM_A3, CELL3_ISAT);
    add_cell(4, CELL4_GIN, CELL4_CIN, CELL4_RIN, CELL4_GOUT, CELL4_COUT, CELL4_CGD,
             CELL4_GM_B0, CELL4_GM_B1, CELL4_GM_B2, CELL4_GM_B3,
             CELL4_GM_A1, CELL4_GM_A2, CELL4_GM_A3, CELL4_ISAT);
  endtask

  // Order the nodes by least degree first, which keeps the fill of the factors small
  task automatic order_nodes;
    integer best, best_degree, degree;
    reg done [0:MAX_NODES];
    for (integer i = 0; i <= nodes; i = i + 1) begin
      done[i] = 0;
      for (integer j = 0; j <= nodes; j = j + 1)
        adjacent[i][j] = 0;
    end
    for (integer e = 0; e < elements; e = e + 1) begin
      adjacent[pos[e]][control_pos[e]] = 1;
      adjacent[pos[e]][control_neg[e]] = 1;
      adjacent[neg[e]][control_pos[e]] = 1;
      adjacent[neg[e]][control_neg[e]] = 1;
      adjacent[control_pos[e]][pos[e]] = 1;
      adjacent[control_neg[e]][pos[e]] = 1;
      adjacent[control_pos[e]][neg[e]] = 1;
      adjacent[control_neg[e]][neg[e]] = 1;
    end
    for (integer i = 1; i <= nodes; i = i + 1)
      if (!adjacent[i][i])
        $fatal(1, "reeline_model: node %0d has no element", i);
    for (integer step = 0; step < nodes; step = step + 1) begin
      best = 0;
      best_degree = MAX_NODES + 1;
      for (integer i = 1; i <= nodes; i = i + 1)
        if (!done[i]) begin
          degree = 0;
          for (integer j = 1; j <= nodes; j = j + 1)
            if (!done[j] && j != i && adjacent[i][j])
              degree = degree + 1;
          if (degree < best_degree) begin
            best = i;
            best_degree = degree;
          end
        end
      node_at[step] = best;
      position[best] = step;
      done[best] = 1;
      for (integer i = 1; i <= nodes; i = i + 1)
        if (!done[i] && adjacent[best][i])
          for (integer j = 1; j <= nodes; j = j + 1)
            if (!done[j] && adjacent[best][j])
              adjacent[i][j] = 1;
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
    for (integer e = 0; e < elements; e = e + 1) begin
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
      g[e] = num_z[e][0];
    end
  endtask

  // Factor the step matrix once in elimination order, without pivoting, and keep its entries
  task automatic factor;
    real largest;
    integer n;
    n = nodes;
    for (integer i = 0; i < n; i = i + 1)
      for (integer j = 0; j < n; j = j + 1)
        lu[i][j] = 0.0;
    for (integer e = 0; e < elements; e = e + 1) begin
      stamp_step(pos[e], control_pos[e], g[e]);
      stamp_step(pos[e], control_neg[e], -g[e]);
      stamp_step(neg[e], control_pos[e], -g[e]);
      stamp_step(neg[e], control_neg[e], g[e]);
    end

    for (integer c = 0; c < n; c = c + 1) begin
      largest = 0.0;
      for (integer j = 0; j < n; j = j + 1)
        largest = absolute(lu[c][j]) > largest ? absolute(lu[c][j]) : largest;
      if (absolute(lu[c][c]) <= 1e-9 * largest)
        $fatal(1, "reeline_model: pivot of node %0d in the step matrix is %g, too small to factor without pivoting",
               node_at[c], lu[c][c]);
      for (integer i = c + 1; i < n; i = i + 1)
        if (lu[i][c] != 0.0) begin
          lu[i][c] = lu[i][c] / lu[c][c];
          for (integer j = c + 1; j < n; j = j + 1)
            lu[i][j] = lu[i][j] - lu[i][c] * lu[c][j];
        end
    end

    // Keep L row by row forwards, and U scaled by its pivots row by row backwards
    lower_count = 0;
    for (integer i = 0; i < n; i = i + 1)
      for (integer j = 0; j < i; j = j + 1)
        if (lu[i][j] != 0.0) begin
          lower_row[lower_count] = i;
          lower_column[lower_count] = j;
          lower_value[lower_count] = lu[i][j];
          lower_count = lower_count + 1;
        end
    upper_count = 0;
    for (integer i = n - 1; i >= 0; i = i - 1) begin
      inverse_pivot[i] = 1.0 / lu[i][i];
      for (integer j = i + 1; j < n; j = j + 1)
        if (lu[i][j] != 0.0) begin
          upper_row[upper_count] = i;
          upper_column[upper_count] = j;
          upper_value[upper_count] = lu[i][j] / lu[i][i];
          upper_count = upper_count + 1;
        end
    end
  endtask

  task automatic stamp_step(input integer row, input integer column, input real value);
    if (row != GROUND && column != GROUND)
      lu[position[row]][position[column]] = lu[position[row]][position[column]] + value;
  endtask

  // Clear every state, as at time 0
  task automatic restart;
    for (integer e = 0; e < MAX_ELEMENTS; e = e + 1) begin
      first_state[e] = 0.0;
      for (integer j = 0; j < MAX_ORDER; j = j + 1)
        state[e][j] = 0.0;
    end
    for (integer stage = 1; stage <= 4; stage = stage + 1)
      residual[stage] = 0.0;
    for (integer i = 0; i <= MAX_NODES; i = i + 1) begin
      rhs[i] = 0.0;
      v[i] = 0.0;
      y[i] = 0.0;
    end
    in_bad_stretch = 0;
    out_v = 0.0;
  endtask

  // Set every state as if the input had been held at level for ever
  // Each element then carries its DC current, and its filter's states are those of a constant
  // input. The cells' limits are taken at that current.
  task automatic restart_at(input real level);
    real control, current;
    build;
    restart;
    solve_frequency(0.0);
    for (integer i = 0; i <= nodes; i = i + 1)
      v[i] = i == GROUND ? 0.0 : level * node_re[i][0];
    for (integer e = 0; e < elements; e = e + 1) begin
      if (den[e][0] == 0.0)
        $fatal(1, "reeline_model: element %0d has no DC current, so no level can be held", e);
      control = v[control_pos[e]] - v[control_neg[e]];
      current = num[e][0] / den[e][0] * control;
      for (integer j = order[e] - 1; j >= 0; j = j - 1)
        state[e][j] = num_z[e][j + 1] * control - den_z[e][j + 1] * current
                      + (j + 1 < order[e] ? state[e][j + 1] : 0.0);
      if (stage_of[e] > 0)
        residual[stage_of[e]] = isat[stage_of[e]] * $tanh(current / isat[stage_of[e]]) - current;
    end
    for (integer t = 0; t < first_count; t = t + 1)
      first_state[t] = state[first_element[t]][0];
    for (integer p = 0; p < nodes; p = p + 1)
      y[p] = v[node_at[p]];
    y[ground_slot] = 0.0;
    out_v = v[OUT];
  endtask

  function automatic integer slot(input integer node);
    return node == GROUND ? ground_slot : position[node];
  endfunction

  // List the elements with a history, the cells' Gm among the higher ones
  task automatic list_histories;
    ground_slot = nodes;
    in_slot = position[IN];
    out_slot = position[OUT];
    first_count = 0;
    higher_count = 0;
    for (integer e = 0; e < elements; e = e + 1)
      if (order[e] == 1 && stage_of[e] == 0) begin
        first_element[first_count] = e;
        first_pos[first_count] = slot(pos[e]);
        first_neg[first_count] = slot(neg[e]);
        first_control_pos[first_count] = slot(control_pos[e]);
        first_control_neg[first_count] = slot(control_neg[e]);
        first_k[first_count] = num_z[e][1] - den_z[e][1] * num_z[e][0];
        first_a[first_count] = den_z[e][1];
        first_count = first_count + 1;
      end else if (order[e] > 0 || stage_of[e] > 0) begin
        higher_element[higher_count] = e;
        higher_pos[higher_count] = slot(pos[e]);
        higher_neg[higher_count] = slot(neg[e]);
        higher_control_pos[higher_count] = slot(control_pos[e]);
        higher_control_neg[higher_count] = slot(control_neg[e]);
        higher_count = higher_count + 1;
      end
    for (integer stage = 1; stage <= 4; stage = stage + 1) begin
      drain_slot[stage] = position[FIRST_DRAIN + stage - 1];
      gate_slot[stage] = position[FIRST_GATE + stage - 1];
    end
  endtask

  // Write the lists as the plan of a straight-line step
  task automatic plan_step;
    plan = $sformatf("nodes %0d in %0d out %0d drains %0d %0d %0d %0d first", nodes, in_slot, out_slot,
                     drain_slot[1], drain_slot[2], drain_slot[3], drain_slot[4]);
    for (integer t = 0; t < first_count; t = t + 1)
      plan = {plan, $sformatf(" %0d:%0d:%0d:%0d", first_pos[t], first_neg[t], first_control_pos[t],
                              first_control_neg[t])};
    plan = {plan, " higher"};
    for (integer t = 0; t < higher_count; t = t + 1)
      plan = {plan, $sformatf(" %0d:%0d:%0d:%0d:%0d:%0d:%0d", higher_element[t], order[higher_element[t]],
                              stage_of[higher_element[t]], higher_pos[t], higher_neg[t], higher_control_pos[t],
                              higher_control_neg[t])};
    plan = {plan, " lower"};
    for (integer t = 0; t < lower_count; t = t + 1)
      plan = {plan, $sformatf(" %0d:%0d", lower_row[t], lower_column[t])};
    plan = {plan, " upper"};
    for (integer t = 0; t < upper_count; t = t + 1)
      plan = {plan, $sformatf(" %0d:%0d", upper_row[t], upper_column[t])};
`ifdef REELINE_STEP_PLAN
    planned = plan == `REELINE_STEP_PLAN;
    if (!planned && PACKAGE_LINES != 0)
      $display("reeline_model: %m differs from the network that the package's step was written for, so it steps by its lists");
`endif
  endtask

  // Voltage across a pair of slots, dropping a ground at the negative end
  function automatic string across(input integer a, input integer b);
    if (b == ground_slot)
      return $sformatf("y[%0d]", a);
    return $sformatf("(y[%0d] - y[%0d])", a, b);
  endfunction

  // Statements of the straight-line step while it is written
  string statements [$];

  // Write the step of this network as a straight-line macro for the parameter package
  // Each statement does exactly the arithmetic of step_by_lists in the same order, so that both give
  // the same numbers. Dropping a ground of 0.0 from a difference changes nothing.
  task automatic write_step(input integer file);
    string line;
    integer t, e;
    statements.delete();

    // Sum the source and the history currents at each slot
    for (integer p = 0; p < ground_slot; p = p + 1) begin
      line = p == in_slot ? "2.0 * sample / PORT_R" : "0.0";
      for (t = 0; t < first_count; t = t + 1) begin
        if (first_pos[t] == p)
          line = {line, $sformatf(" - first_state[%0d]", t)};
        if (first_neg[t] == p)
          line = {line, $sformatf(" + first_state[%0d]", t)};
      end
      for (t = 0; t < higher_count; t = t + 1) begin
        if (higher_pos[t] == p)
          line = {line, $sformatf(" - state[%0d][0]", higher_element[t])};
        if (higher_neg[t] == p)
          line = {line, $sformatf(" + state[%0d][0]", higher_element[t])};
      end
      for (integer s = 1; s <= 4; s = s + 1)
        if (drain_slot[s] == p)
          line = {line, $sformatf(" - residual[%0d]", s)};
      statements.push_back($sformatf("y[%0d] = %s;", p, line));
    end

    // Substitute through L row by row
    t = 0;
    while (t < lower_count) begin
      line = $sformatf("y[%0d] = y[%0d]", lower_row[t], lower_row[t]);
      for (integer row = lower_row[t]; t < lower_count && lower_row[t] == row; t = t + 1)
        line = {line, $sformatf(" - lower_value[%0d] * y[%0d]", t, lower_column[t])};
      statements.push_back({line, ";"});
    end

    // Scale by each pivot and substitute through U, last row first
    t = 0;
    for (integer p = ground_slot - 1; p >= 0; p = p - 1) begin
      line = $sformatf("y[%0d] = y[%0d] * inverse_pivot[%0d]", p, p, p);
      for (; t < upper_count && upper_row[t] == p; t = t + 1)
        line = {line, $sformatf(" - upper_value[%0d] * y[%0d]", t, upper_column[t])};
      statements.push_back({line, ";"});
    end

    // Advance every history, and each cell's limit
    for (t = 0; t < first_count; t = t + 1)
      statements.push_back($sformatf("first_state[%0d] = first_k[%0d] * %s - first_a[%0d] * first_state[%0d];", t, t,
                                     across(first_control_pos[t], first_control_neg[t]), t, t));
    for (t = 0; t < higher_count; t = t + 1) begin
      e = higher_element[t];
      statements.push_back($sformatf("control = %s;", across(higher_control_pos[t], higher_control_neg[t])));
      statements.push_back($sformatf("current = g[%0d] * control + state[%0d][0];", e, e));
      for (integer j = 0; j < order[e]; j = j + 1) begin
        line = $sformatf("state[%0d][%0d] = num_z[%0d][%0d] * control - den_z[%0d][%0d] * current", e, j, e, j + 1,
                         e, j + 1);
        if (j + 1 < order[e])
          line = {line, $sformatf(" + state[%0d][%0d]", e, j + 1)};
        statements.push_back({line, ";"});
      end
      if (stage_of[e] > 0)
        statements.push_back($sformatf("residual[%0d] = isat[%0d] * $tanh(current / isat[%0d]) - current;",
                                       stage_of[e], stage_of[e], stage_of[e]));
    end

    // Write the plan and the statements, the macro's lines joined by backslashes
    $fdisplay(file, "`define REELINE_STEP_PLAN \"%s\"", plan);
    $fdisplay(file, "`define REELINE_STEP \\");
    for (integer k = 0; k + 1 < statements.size(); k = k + 1)
      $fdisplay(file, "  %s \\", statements[k]);
    $fdisplay(file, "  %s", statements[statements.size() - 1]);
  endtask

  task automatic build;
    if (!built) begin
      describe;
      order_nodes;
      discretise;
      factor;
      list_histories;
      plan_step;
      built = 1;
      restart;
    end
  endtask

  // Step the network by its lists
  real sample, control, current;
  integer stage, element;
  task step_by_lists;
    // Sum the source and the history currents at each slot
    // A stage's limit enters as a current beside its Gm, one step late, so that the step stays a
    // single substitution. It is zero at small signal.
    for (integer p = 0; p <= ground_slot; p = p + 1)
      y[p] = 0.0;
    y[in_slot] = 2.0 * sample / PORT_R;
    for (integer t = 0; t < first_count; t = t + 1) begin
      y[first_pos[t]] = y[first_pos[t]] - first_state[t];
      y[first_neg[t]] = y[first_neg[t]] + first_state[t];
    end
    for (integer t = 0; t < higher_count; t = t + 1) begin
      element = higher_element[t];
      y[higher_pos[t]] = y[higher_pos[t]] - state[element][0];
      y[higher_neg[t]] = y[higher_neg[t]] + state[element][0];
    end
    y[drain_slot[1]] = y[drain_slot[1]] - residual[1];
    y[drain_slot[2]] = y[drain_slot[2]] - residual[2];
    y[drain_slot[3]] = y[drain_slot[3]] - residual[3];
    y[drain_slot[4]] = y[drain_slot[4]] - residual[4];
    y[ground_slot] = 0.0;

    // Substitute through L, the pivots and U
    for (integer t = 0; t < lower_count; t = t + 1)
      y[lower_row[t]] = y[lower_row[t]] - lower_value[t] * y[lower_column[t]];
    for (integer p = 0; p < ground_slot; p = p + 1)
      y[p] = y[p] * inverse_pivot[p];
    for (integer t = 0; t < upper_count; t = t + 1)
      y[upper_row[t]] = y[upper_row[t]] - upper_value[t] * y[upper_column[t]];

    // Advance every history, and each cell's limit
    for (integer t = 0; t < first_count; t = t + 1)
      first_state[t] = first_k[t] * (y[first_control_pos[t]] - y[first_control_neg[t]]) - first_a[t] * first_state[t];
    for (integer t = 0; t < higher_count; t = t + 1) begin
      element = higher_element[t];
      control = y[higher_control_pos[t]] - y[higher_control_neg[t]];
      current = g[element] * control + state[element][0];
      case (order[element])
        1: state[element][0] = num_z[element][1] * control - den_z[element][1] * current;
        2: begin
          state[element][0] = num_z[element][1] * control - den_z[element][1] * current + state[element][1];
          state[element][1] = num_z[element][2] * control - den_z[element][2] * current;
        end
        3: begin
          state[element][0] = num_z[element][1] * control - den_z[element][1] * current + state[element][1];
          state[element][1] = num_z[element][2] * control - den_z[element][2] * current + state[element][2];
          state[element][2] = num_z[element][3] * control - den_z[element][3] * current;
        end
        default: ;
      endcase
      stage = stage_of[element];
      if (stage > 0)
        residual[stage] = isat[stage] * $tanh(current / isat[stage]) - current;
    end
  endtask

  // One time step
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

    // Take the package's straight-line step when it was written for this network
    if (planned) begin
`ifdef REELINE_STEP
      `REELINE_STEP
`endif
    end else begin
      step_by_lists;
    end

    steps = steps + 1;
    out_v = in_bad_stretch ? not_a_number : y[out_slot];
  endtask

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
    if (magnitude == 0.0)
      $fatal(1, "reeline_model: element %0d has a pole at %g rad/s", e, x_imag * scale[e]);
    re = (n_re * d_re + n_im * d_im) / magnitude;
    im = (n_im * d_re - n_re * d_im) / magnitude;
  endtask

  task automatic stamp_frequency(input integer row, input integer column, input real re, input real im);
    if (row != GROUND && column != GROUND) begin
      y_re[position[row]][position[column]] = y_re[position[row]][position[column]] + re;
      y_im[position[row]][position[column]] = y_im[position[row]][position[column]] + im;
    end
  endtask

  // Complex nodal solve at one frequency with each port driven in turn by a unit incident wave,
  // leaving each node's voltage in node_re and node_im
  task automatic solve_frequency(input real frequency);
    real g_re, g_im, magnitude, factor_re, factor_im, t, re, im;
    integer best, n;
    build;
    n = nodes;
    for (integer i = 0; i < n; i = i + 1) begin
      for (integer j = 0; j < n; j = j + 1) begin
        y_re[i][j] = 0.0;
        y_im[i][j] = 0.0;
      end
      for (integer port = 0; port < 2; port = port + 1) begin
        x_re[i][port] = 0.0;
        x_im[i][port] = 0.0;
      end
    end
    x_re[position[IN]][0] = 2.0 / PORT_R;
    x_re[position[OUT]][1] = 2.0 / PORT_R;

    // Stamp every element
    for (integer e = 0; e < elements; e = e + 1) begin
      element_admittance(e, 2.0 * PI * frequency / scale[e], g_re, g_im);
      stamp_frequency(pos[e], control_pos[e], g_re, g_im);
      stamp_frequency(pos[e], control_neg[e], -g_re, -g_im);
      stamp_frequency(neg[e], control_pos[e], -g_re, -g_im);
      stamp_frequency(neg[e], control_neg[e], g_re, g_im);
    end

    // Eliminate with partial pivoting, skipping the rows that have nothing to eliminate
    for (integer c = 0; c < n; c = c + 1) begin
      best = c;
      for (integer i = c + 1; i < n; i = i + 1)
        if (y_re[i][c] * y_re[i][c] + y_im[i][c] * y_im[i][c]
            > y_re[best][c] * y_re[best][c] + y_im[best][c] * y_im[best][c])
          best = i;
      if (best != c) begin
        for (integer j = c; j < n; j = j + 1) begin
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
      for (integer i = c + 1; i < n; i = i + 1)
        if (y_re[i][c] != 0.0 || y_im[i][c] != 0.0) begin
          factor_re = (y_re[i][c] * y_re[c][c] + y_im[i][c] * y_im[c][c]) / magnitude;
          factor_im = (y_im[i][c] * y_re[c][c] - y_re[i][c] * y_im[c][c]) / magnitude;
          for (integer j = c; j < n; j = j + 1)
            if (y_re[c][j] != 0.0 || y_im[c][j] != 0.0) begin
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

    // Substitute back and put each node's voltage in its place
    for (integer i = n - 1; i >= 0; i = i - 1) begin
      magnitude = y_re[i][i] * y_re[i][i] + y_im[i][i] * y_im[i][i];
      for (integer port = 0; port < 2; port = port + 1) begin
        re = x_re[i][port];
        im = x_im[i][port];
        for (integer j = i + 1; j < n; j = j + 1)
          if (y_re[i][j] != 0.0 || y_im[i][j] != 0.0) begin
            re = re - (y_re[i][j] * x_re[j][port] - y_im[i][j] * x_im[j][port]);
            im = im - (y_re[i][j] * x_im[j][port] + y_im[i][j] * x_re[j][port]);
          end
        x_re[i][port] = (re * y_re[i][i] + im * y_im[i][i]) / magnitude;
        x_im[i][port] = (im * y_re[i][i] - re * y_im[i][i]) / magnitude;
      end
    end
    for (integer i = 1; i <= n; i = i + 1)
      for (integer port = 0; port < 2; port = port + 1) begin
        node_re[i][port] = x_re[position[i]][port];
        node_im[i][port] = x_im[position[i]][port];
      end
  endtask

  // S-parameters at one frequency, PORT_R reference
  task automatic s_parameters(input real frequency,
                              output real s21_re, output real s21_im,
                              output real s11_re, output real s11_im,
                              output real s22_re, output real s22_im);
    solve_frequency(frequency);
    s21_re = node_re[OUT][0];
    s21_im = node_im[OUT][0];
    s11_re = node_re[IN][0] - 1.0;
    s11_im = node_im[IN][0];
    s22_re = node_re[OUT][1] - 1.0;
    s22_im = node_im[OUT][1];
  endtask

  task automatic s21(input real frequency, output real re, output real im);
    solve_frequency(frequency);
    re = node_re[OUT][0];
    im = node_im[OUT][0];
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

// Test input written by hand: round values near the typical corner, not extracted from any bench
package reeline_params;
  localparam string CORNER = "round";
  localparam real TEMPERATURE = 27.0;
  localparam real PORT_R = 50.0;

  // gate line
  localparam real GATE_L0 = 1.25e-9;
  localparam real GATE_L1 = 2.5e-9;
  localparam real GATE_L2 = 2.5e-9;
  localparam real GATE_L3 = 2.5e-9;
  localparam real GATE_L4 = 1.25e-9;
  localparam real GATE_R0 = 3.14;
  localparam real GATE_R1 = 6.28;
  localparam real GATE_R2 = 6.28;
  localparam real GATE_R3 = 6.28;
  localparam real GATE_R4 = 3.14;

  // drain line
  localparam real DRAIN_L0 = 1.25e-9;
  localparam real DRAIN_L1 = 2.5e-9;
  localparam real DRAIN_L2 = 2.5e-9;
  localparam real DRAIN_L3 = 2.5e-9;
  localparam real DRAIN_L4 = 1.25e-9;
  localparam real DRAIN_R0 = 3.14;
  localparam real DRAIN_R1 = 6.28;
  localparam real DRAIN_R2 = 6.28;
  localparam real DRAIN_R3 = 6.28;
  localparam real DRAIN_R4 = 3.14;

  // pads
  localparam real GATE_PAD_C1 = 0.57e-12;
  localparam real GATE_PAD_C2 = 0.57e-12;
  localparam real GATE_PAD_C3 = 0.57e-12;
  localparam real GATE_PAD_C4 = 0.57e-12;
  localparam real DRAIN_PAD_C1 = 0.82e-12;
  localparam real DRAIN_PAD_C2 = 0.82e-12;
  localparam real DRAIN_PAD_C3 = 0.82e-12;
  localparam real DRAIN_PAD_C4 = 0.82e-12;

  // terminations
  localparam real GATE_TERM_R = 35.0;
  localparam real GATE_BYPASS_C = 102e-12;
  localparam real GATE_FEED_R = 500.0;
  localparam real DRAIN_TERM_R = 35.0;
  localparam real DRAIN_TERM_C = 102e-12;

  // cell shunts, every cell alike
  localparam real CELL1_GIN = 0.2e-3;
  localparam real CELL1_CIN = 0.43e-12;
  localparam real CELL1_RIN = 4.0;
  localparam real CELL1_GOUT = 1e-3;
  localparam real CELL1_COUT = 0.18e-12;
  localparam real CELL1_CGD = 30e-15;
  localparam real CELL2_GIN = 0.2e-3;
  localparam real CELL2_CIN = 0.43e-12;
  localparam real CELL2_RIN = 4.0;
  localparam real CELL2_GOUT = 1e-3;
  localparam real CELL2_COUT = 0.18e-12;
  localparam real CELL2_CGD = 30e-15;
  localparam real CELL3_GIN = 0.2e-3;
  localparam real CELL3_CIN = 0.43e-12;
  localparam real CELL3_RIN = 4.0;
  localparam real CELL3_GOUT = 1e-3;
  localparam real CELL3_COUT = 0.18e-12;
  localparam real CELL3_CGD = 30e-15;
  localparam real CELL4_GIN = 0.2e-3;
  localparam real CELL4_CIN = 0.43e-12;
  localparam real CELL4_RIN = 4.0;
  localparam real CELL4_GOUT = 1e-3;
  localparam real CELL4_COUT = 0.18e-12;
  localparam real CELL4_CGD = 30e-15;

  // one-pole Gm, 60 mS with its pole at 20 GHz
  localparam real GM_OMEGA = 1.2566370614359172e11;
  localparam int GM_ORDER = 1;
  localparam real CELL1_GM_B0 = 60e-3;
  localparam real CELL1_GM_B1 = 0.0;
  localparam real CELL1_GM_B2 = 0.0;
  localparam real CELL1_GM_B3 = 0.0;
  localparam real CELL1_GM_A1 = 1.0;
  localparam real CELL1_GM_A2 = 0.0;
  localparam real CELL1_GM_A3 = 0.0;
  localparam real CELL2_GM_B0 = 60e-3;
  localparam real CELL2_GM_B1 = 0.0;
  localparam real CELL2_GM_B2 = 0.0;
  localparam real CELL2_GM_B3 = 0.0;
  localparam real CELL2_GM_A1 = 1.0;
  localparam real CELL2_GM_A2 = 0.0;
  localparam real CELL2_GM_A3 = 0.0;
  localparam real CELL3_GM_B0 = 60e-3;
  localparam real CELL3_GM_B1 = 0.0;
  localparam real CELL3_GM_B2 = 0.0;
  localparam real CELL3_GM_B3 = 0.0;
  localparam real CELL3_GM_A1 = 1.0;
  localparam real CELL3_GM_A2 = 0.0;
  localparam real CELL3_GM_A3 = 0.0;
  localparam real CELL4_GM_B0 = 60e-3;
  localparam real CELL4_GM_B1 = 0.0;
  localparam real CELL4_GM_B2 = 0.0;
  localparam real CELL4_GM_B3 = 0.0;
  localparam real CELL4_GM_A1 = 1.0;
  localparam real CELL4_GM_A2 = 0.0;
  localparam real CELL4_GM_A3 = 0.0;

  // drain current limit
  localparam real CELL1_ISAT = 7e-3;
  localparam real CELL2_ISAT = 7e-3;
  localparam real CELL3_ISAT = 7e-3;
  localparam real CELL4_ISAT = 7e-3;
endpackage

// ------------------------------------------------------------------------
// mode_ctrl.sv   EN, TM, BP and FC mode decoder
// ------------------------------------------------------------------------

module mode_ctrl (
    input  logic en,
    input  logic tm1,
    input  logic tm0,
    input  logic bp,
    input  logic fc3,
    input  logic fc2,
    input  logic fc1,
    input  logic fc0,
    output logic ena,
    output logic enb,
    output logic shunt,
    output logic shuntb,
    output logic sel,
    output logic selb,
    output logic inj,
    output logic injb,
    output logic seg3,
    output logic seg3b,
    output logic seg2,
    output logic seg2b,
    output logic seg1,
    output logic seg1b,
    output logic seg0,
    output logic seg0b
);

    wire  tm1_gated;
    wire  tm0_gated;
    wire  bp_gated;
    wire  fc3_gated;
    wire  fc2_gated;
    wire  fc1_gated;
    wire  fc0_gated;
    logic test;
    logic inject;
    logic select;

    // input gating
    // Every mode and code pin may float while EN is low, so each must reach
    // only the gate of its own NAND with EN. The NANDs are kit cells
    // instanced here, which the flow keeps as they are and never buffers.
    sky130_fd_sc_hd__nand2_1 gate_tm1 (.A(en), .B(tm1), .Y(tm1_gated));
    sky130_fd_sc_hd__nand2_1 gate_tm0 (.A(en), .B(tm0), .Y(tm0_gated));
    sky130_fd_sc_hd__nand2_1 gate_bp  (.A(en), .B(bp),  .Y(bp_gated));
    sky130_fd_sc_hd__nand2_1 gate_fc3 (.A(en), .B(fc3), .Y(fc3_gated));
    sky130_fd_sc_hd__nand2_1 gate_fc2 (.A(en), .B(fc2), .Y(fc2_gated));
    sky130_fd_sc_hd__nand2_1 gate_fc1 (.A(en), .B(fc1), .Y(fc1_gated));
    sky130_fd_sc_hd__nand2_1 gate_fc0 (.A(en), .B(fc0), .Y(fc0_gated));

    // decode
    assign test   = tm1_gated ^ tm0_gated;
    assign inject = ~tm1_gated & tm0_gated;
    assign select = test | ~bp_gated;

    // drivers
    assign ena    = en;
    assign enb    = ~en;
    assign shunt  = test;
    assign shuntb = ~test;
    assign sel    = select;
    assign selb   = ~select;
    assign inj    = inject;
    assign injb   = ~inject;

    // capacitor segments, connected while their code bit is low
    assign seg3   = fc3_gated;
    assign seg3b  = ~fc3_gated;
    assign seg2   = fc2_gated;
    assign seg2b  = ~fc2_gated;
    assign seg1   = fc1_gated;
    assign seg1b  = ~fc1_gated;
    assign seg0   = fc0_gated;
    assign seg0b  = ~fc0_gated;

endmodule
